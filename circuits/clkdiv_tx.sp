* Latch of the reset retiming, open while ck is high. No reset of its own: rst asserts the divider's
* reset directly through the release NOR, and a running ck4 fills both latches with it.
.subckt clkdiv_tx_latch d ck ckb q vdd vss
Npass_n d ck store vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin overrides the one-fin keeper, with half a ck4 period to settle
Npass_p d ckb store vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin overrides the one-fin keeper, with half a ck4 period to settle
Nstore_p qb store vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper and the output inverter only
Nstore_n qb store vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper and the output inverter only
Nkeep_top_p keep_up qb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_p store ck keep_up vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_n store ckb keep_down vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_bottom_n keep_down qb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the next latch or the release nor, five fins of gate
Nq_n q qb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the next latch or the release nor, five fins of gate
Cw_store store vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale*wire_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale*wire_scale}
.ends clkdiv_tx_latch

.subckt clkdiv_tx ck4 ck4b rst ck2i ck2ib ck2q ck2qb ck1 ck1b vdd vss

* RESET
* rst asserts the reset at once through the release nor. Its release is retimed by two latches on ck4,
* the first open while ck4 is high and the second while it is low, so rst_bar always rises just after a
* falling edge of ck4, and the next rising edge of ck4 raises ck2i. A release while ck4 is high is taken
* at the falling edge that ends that high half; a release while ck4 is low waits for the next one. While
* the internal reset is high, a small PMOS pulls every storage node high and the feed NAND forces the
* slave input high, so the pass gates and keepers agree with it in both clock phases and ck2i, ck2q and
* ck1 stay low. Without it a symmetric toggle loop can sit at its midpoint in a noiseless transient.
Xsync_master rst ck4 ck4b sync_mid vdd vss clkdiv_tx_latch
Xsync_slave sync_mid ck4b ck4 rst_sync vdd vss clkdiv_tx_latch
Nrelease_rst_p release_mid rst vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up of the nor, fifteen fins of reset gate within half a ck4 period at ss
Nrelease_sync_p rst_bar rst_sync release_mid vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up of the nor, fifteen fins of reset gate within half a ck4 period at ss
Nrelease_rst_n rst_bar rst vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ asserts reset at once, without the clock; no timing, one fin
Nrelease_sync_n rst_bar rst_sync vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds reset until the retimed release; no timing, one fin

* SLAVE, OPEN WHILE CK4 HIGH
Nfeed_p1 feed master_node vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the slave node through the pass gate as ck4 rises, so it sets the ck2i edge
Nfeed_p2 feed rst_bar vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the slave node through the pass gate as ck4 rises, so it sets the ck2i edge
Nfeed_n1 feed master_node feed_mid vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives the slave node through the pass gate as ck4 rises, so it sets the ck2i edge
Nfeed_n2 feed_mid rst_bar vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives the slave node through the pass gate as ck4 rises, so it sets the ck2i edge
Nslave_pass_n feed ck4 slave_node vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the slave node carries about thirty fins of buffer gate
Nslave_pass_p feed ck4b slave_node vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the slave node carries about thirty fins of buffer gate
Nslave_hold_up slave_hold_p ck2i vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nslave_hold_pck slave_node ck4 slave_hold_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nslave_hold_nck slave_node ck4b slave_hold_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nslave_hold_down slave_hold_n ck2i vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nslave_set slave_node rst_bar vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ outweighs the one-fin keeper at power-up
Nslave_out_p ck2i slave_node vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, ck2i within 40 ps of ck4 at ss with doubled wire loads
Nslave_out_n ck2i slave_node vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, ck2i within 40 ps of ck4 at ss with doubled wire loads
Nslave_split_p i_split slave_node vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives the ten-fin complement inverter
Nslave_split_n i_split slave_node vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives the ten-fin complement inverter
Nslave_bar_p ck2ib i_split vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, the complement carries the same load as ck2i
Nslave_bar_n ck2ib i_split vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, the complement carries the same load as ck2i

* MASTER, OPEN WHILE CK4 LOW
Nmaster_in_up master_in_p ck2i vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the master node carries about forty fins of gate
Nmaster_in_pck master_node ck4 master_in_p vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the master node carries about forty fins of gate
Nmaster_in_nck master_node ck4b master_in_n vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the master node carries about forty fins of gate
Nmaster_in_down master_in_n ck2i vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ six fins, the master node carries about forty fins of gate
Nmaster_hold_up master_hold_p ck2q vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nmaster_hold_pck master_node ck4b master_hold_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nmaster_hold_nck master_node ck4 master_hold_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nmaster_hold_down master_hold_n ck2q vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nmaster_set master_node rst_bar vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ outweighs the one-fin keeper at power-up
Nmaster_out_p ck2q master_node vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, ck2q within 40 ps of ck4 at ss with doubled wire loads
Nmaster_out_n ck2q master_node vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, ck2q within 40 ps of ck4 at ss with doubled wire loads
Nmaster_split_p q_split master_node vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives the ten-fin complement inverter
Nmaster_split_n q_split master_node vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives the ten-fin complement inverter
Nmaster_bar_p ck2qb q_split vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, the complement carries the same load as ck2q
Nmaster_bar_n ck2qb q_split vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ ten fins, the complement carries the same load as ck2q

* WORD SLAVE, OPEN WHILE CK2I HIGH
Nword_feed_p1 word_feed word_master_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_feed_p2 word_feed rst_bar vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_feed_n1 word_feed word_master_node word_feed_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_feed_n2 word_feed_mid rst_bar vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_slave_pass_n word_feed ck2i word_slave_node vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_slave_pass_p word_feed ck2ib word_slave_node vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_slave_hold_up word_slave_hold_p ck1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_slave_hold_pck word_slave_node ck2i word_slave_hold_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_slave_hold_nck word_slave_node ck2ib word_slave_hold_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_slave_hold_down word_slave_hold_n ck1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_slave_set word_slave_node rst_bar vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ outweighs the one-fin keeper at power-up
Nword_slave_out_p ck1 word_slave_node vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic clock input and its bridge wire
Nword_slave_out_n ck1 word_slave_node vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic clock input and its bridge wire
Nword_slave_split_p word_i_split word_slave_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one inverter
Nword_slave_split_n word_i_split word_slave_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one inverter
Nword_slave_bar_p ck1b word_i_split vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic clock input and its bridge wire
Nword_slave_bar_n ck1b word_i_split vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic clock input and its bridge wire

* WORD MASTER, OPEN WHILE CK2I LOW
Nword_master_in_up word_master_in_p ck1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_master_in_pck word_master_node ck2i word_master_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_master_in_nck word_master_node ck2ib word_master_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_master_in_down word_master_in_n ck1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the 2 GHz clock leaves 250 ps
Nword_master_hold_up word_master_hold_p word_quadrature vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_master_hold_pck word_master_node ck2ib word_master_hold_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_master_hold_nck word_master_node ck2i word_master_hold_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_master_hold_down word_master_hold_n word_quadrature vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nword_master_set word_master_node rst_bar vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ outweighs the one-fin keeper at power-up
Nword_master_out_p word_quadrature word_master_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nword_master_out_n word_quadrature word_master_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only

* WIRE LOADS
Cw_sync_mid sync_mid vss {0.15f*cap_scale*wire_scale}
Cw_rst_sync rst_sync vss {0.15f*cap_scale*wire_scale}
Cw_release_mid release_mid vss {0.15f*cap_scale*wire_scale}
Cw_rst_bar rst_bar vss {0.15f*cap_scale*wire_scale}
Cw_feed feed vss {0.15f*cap_scale*wire_scale}
Cw_master_node master_node vss {0.15f*cap_scale*wire_scale}
Cw_feed_mid feed_mid vss {0.15f*cap_scale*wire_scale}
Cw_slave_node slave_node vss {0.15f*cap_scale*wire_scale}
Cw_slave_hold_p slave_hold_p vss {0.15f*cap_scale*wire_scale}
Cw_slave_hold_n slave_hold_n vss {0.15f*cap_scale*wire_scale}
Cw_i_split i_split vss {0.15f*cap_scale*wire_scale}
Cw_master_in_p master_in_p vss {0.15f*cap_scale*wire_scale}
Cw_master_in_n master_in_n vss {0.15f*cap_scale*wire_scale}
Cw_master_hold_p master_hold_p vss {0.15f*cap_scale*wire_scale}
Cw_master_hold_n master_hold_n vss {0.15f*cap_scale*wire_scale}
Cw_q_split q_split vss {0.15f*cap_scale*wire_scale}
Cw_word_feed word_feed vss {0.15f*cap_scale*wire_scale}
Cw_word_master_node word_master_node vss {0.15f*cap_scale*wire_scale}
Cw_word_feed_mid word_feed_mid vss {0.15f*cap_scale*wire_scale}
Cw_word_slave_node word_slave_node vss {0.15f*cap_scale*wire_scale}
Cw_word_slave_hold_p word_slave_hold_p vss {0.15f*cap_scale*wire_scale}
Cw_word_slave_hold_n word_slave_hold_n vss {0.15f*cap_scale*wire_scale}
Cw_word_i_split word_i_split vss {0.15f*cap_scale*wire_scale}
Cw_word_master_in_p word_master_in_p vss {0.15f*cap_scale*wire_scale}
Cw_word_master_in_n word_master_in_n vss {0.15f*cap_scale*wire_scale}
Cw_word_master_hold_p word_master_hold_p vss {0.15f*cap_scale*wire_scale}
Cw_word_quadrature word_quadrature vss {0.15f*cap_scale*wire_scale}
Cw_word_master_hold_n word_master_hold_n vss {0.15f*cap_scale*wire_scale}

.ends clkdiv_tx
