.subckt clkdiv_rx_latch d ck ckb rstb q qb vdd vss
Npass_n d ck store vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overrides the keeper within a few ps at ss
Npass_p d ckb store vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overrides the keeper within a few ps at ss
Nnand_store_p qb store vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the keeper, q and one output buffer
Nnand_reset_p qb rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same as nand_store_p
Nnand_store_n qb store nand_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked, one fin more than the pull-up
Nnand_reset_n nand_mid rstb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ stacked, one fin more than the pull-up
Nkeep_top_p keep_up qb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_p store ck keep_up vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_n store ckb keep_down vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_bottom_n keep_down qb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the next latch and one output buffer
Nq_n q qb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the next latch and one output buffer
Cw_store store vss {0.15f*cap_scale*wire_scale}
Cw_nand_mid nand_mid vss {0.15f*cap_scale*wire_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale*wire_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale*wire_scale}
.ends clkdiv_rx_latch

.subckt clkdiv_rx ckp ckn rst c4m c4mb c4s c4sb c2 c2b c1 c1b vdd vss

* RESET RELEASE
* The release is retimed by two latches so that the internal reset always falls while ckp is
* high. The first stage then starts with c4m rising on the next falling edge of ckp.
Xsync_master rst ckn ckp vdd sync_mid sync_mid_b vdd vss clkdiv_rx_latch
Xsync_slave sync_mid ckp ckn vdd rst_sync rst_sync_b vdd vss clkdiv_rx_latch
Nrelease_rst_p release_mid rst vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up of the nor, six latch gates
Nrelease_sync_p rstb rst_sync release_mid vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up of the nor, six latch gates
Nrelease_rst_n rstb rst vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ asserts reset at once, without the clock
Nrelease_sync_n rstb rst_sync vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds reset until the retimed release

Nreset_p reset rstb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one nor gate
Nreset_n reset rstb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one nor gate

* DIVIDE BY TWO
* The master input is forced low during reset. Otherwise the master captures a 1 while transparent,
* and its weak keeper races the release, which moves the first edge of c4m by half a period.
Ntoggle_slave_p toggle_mid c4s_int vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up, keeps the toggle loop inside 62 ps at ss
Ntoggle_reset_p toggle reset toggle_mid vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ stacked pull-up, keeps the toggle loop inside 62 ps at ss
Ntoggle_slave_n toggle c4s_int vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives one pass gate
Ntoggle_reset_n toggle reset vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives one pass gate
Xmaster4 toggle ckn ckp rstb c4m_int c4m_bar vdd vss clkdiv_rx_latch
Xslave4 c4m_int ckp ckn rstb c4s_int c4s_bar vdd vss clkdiv_rx_latch

* DIVIDE BY FOUR
Xmaster2 c2_bar c4s_bar c4s_int rstb c2m_int c2m_bar vdd vss clkdiv_rx_latch
Xslave2 c2m_int c4s_int c4s_bar rstb c2_int c2_bar vdd vss clkdiv_rx_latch

* DIVIDE BY EIGHT
Xmaster1 c1_bar c2_bar c2_int rstb c1m_int c1m_bar vdd vss clkdiv_rx_latch
Xslave1 c1m_int c2_int c2_bar rstb c1_int c1_bar vdd vss clkdiv_rx_latch

* OUTPUT BUFFERS
* Each true output is one stage from the latch and its complement two, so the complement lags by
* about one small inverter delay.
Nc4m_p c4m c4m_bar vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ one deserialiser's five latches and 2 fF of wire
Nc4m_n c4m c4m_bar vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ one deserialiser's five latches and 2 fF of wire
Nc4mb_p c4mb c4m_int vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ same as c4m
Nc4mb_n c4mb c4m_int vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ same as c4m
Nc4s_p c4s c4s_bar vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ one deserialiser's five latches and 2 fF of wire
Nc4s_n c4s c4s_bar vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ one deserialiser's five latches and 2 fF of wire
Nc4sb_p c4sb c4s_int vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ same as c4s
Nc4sb_n c4sb c4s_int vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ same as c4s
Nc2_p c2 c2_bar vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ 24 deserialiser latches, the logic and its wire
Nc2_n c2 c2_bar vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ 24 deserialiser latches, the logic and its wire
Nc2b_p c2b c2_int vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ same as c2
Nc2b_n c2b c2_int vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ same as c2
Nc1_p c1 c1_bar vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the logic clock buffer and its wire
Nc1_n c1 c1_bar vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the logic clock buffer and its wire
Nc1b_p c1b c1_int vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ same as c1
Nc1b_n c1b c1_int vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ same as c1

* WIRE LOADS
Cw_sync_mid sync_mid vss {0.15f*cap_scale*wire_scale}
Cw_sync_mid_b sync_mid_b vss {0.15f*cap_scale*wire_scale}
Cw_rst_sync rst_sync vss {0.15f*cap_scale*wire_scale}
Cw_rst_sync_b rst_sync_b vss {0.15f*cap_scale*wire_scale}
Cw_release_mid release_mid vss {0.15f*cap_scale*wire_scale}
Cw_rstb rstb vss {0.15f*cap_scale*wire_scale}
Cw_reset reset vss {0.15f*cap_scale*wire_scale}
Cw_toggle_mid toggle_mid vss {0.15f*cap_scale*wire_scale}
Cw_toggle toggle vss {0.15f*cap_scale*wire_scale}
Cw_c4m_int c4m_int vss {0.15f*cap_scale*wire_scale}
Cw_c4m_bar c4m_bar vss {0.15f*cap_scale*wire_scale}
Cw_c4s_int c4s_int vss {0.15f*cap_scale*wire_scale}
Cw_c4s_bar c4s_bar vss {0.15f*cap_scale*wire_scale}
Cw_c2m_int c2m_int vss {0.15f*cap_scale*wire_scale}
Cw_c2m_bar c2m_bar vss {0.15f*cap_scale*wire_scale}
Cw_c2_int c2_int vss {0.15f*cap_scale*wire_scale}
Cw_c2_bar c2_bar vss {0.15f*cap_scale*wire_scale}
Cw_c1m_int c1m_int vss {0.15f*cap_scale*wire_scale}
Cw_c1m_bar c1m_bar vss {0.15f*cap_scale*wire_scale}
Cw_c1_int c1_int vss {0.15f*cap_scale*wire_scale}
Cw_c1_bar c1_bar vss {0.15f*cap_scale*wire_scale}

.ends clkdiv_rx
