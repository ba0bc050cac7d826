.subckt deser1to4_latch d ck ckb q vdd vss
Npass_n d ck store vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overrides the keeper within a few ps at ss
Npass_p d ckb store vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ overrides the keeper within a few ps at ss
Nstore_p qb store vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the keeper and the output inverter
Nstore_n qb store vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the keeper and the output inverter
Nkeep_top_p keep_up qb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_p store ck keep_up vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_clock_n store ckb keep_down vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nkeep_bottom_n keep_down qb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, loses to the pass gate
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two latches or the logic buffer with 2 fF of wire
Nq_n q qb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two latches or the logic buffer with 2 fF of wire
Cw_store store vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale*wire_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale*wire_scale}
.ends deser1to4_latch

.subckt deser1to4 d c4 c4b c2 c2b q0 q1 q2 q3 vdd vss

* CAPTURE AT 4 GHZ
Xeven_master d c4b c4 even_mid vdd vss deser1to4_latch
Xeven_slave even_mid c4 c4b even vdd vss deser1to4_latch
Xodd_master d c4 c4b odd_mid vdd vss deser1to4_latch
Xodd_slave odd_mid c4b c4 odd vdd vss deser1to4_latch

* The even bit is held one more half period, so both bits of a pair change after the falling
* edge of c4. The edges of c2 then fall at least 60 ps from any change of the pair.
Xeven_retime even c4b c4 even_late vdd vss deser1to4_latch

* HOLD ON THE FALLING EDGE OF C2
Xhold0_master even_late c2 c2b hold0_mid vdd vss deser1to4_latch
Xhold0_slave hold0_mid c2b c2 hold0 vdd vss deser1to4_latch
Xhold1_master odd c2 c2b hold1_mid vdd vss deser1to4_latch
Xhold1_slave hold1_mid c2b c2 hold1 vdd vss deser1to4_latch

* OUTPUTS ON THE RISING EDGE OF C2
Xq0_master hold0 c2b c2 q0_mid vdd vss deser1to4_latch
Xq0_slave q0_mid c2 c2b q0 vdd vss deser1to4_latch
Xq1_master hold1 c2b c2 q1_mid vdd vss deser1to4_latch
Xq1_slave q1_mid c2 c2b q1 vdd vss deser1to4_latch
Xq2_master even_late c2b c2 q2_mid vdd vss deser1to4_latch
Xq2_slave q2_mid c2 c2b q2 vdd vss deser1to4_latch
Xq3_master odd c2b c2 q3_mid vdd vss deser1to4_latch
Xq3_slave q3_mid c2 c2b q3 vdd vss deser1to4_latch

* WIRE LOADS
Cw_even_mid even_mid vss {0.15f*cap_scale*wire_scale}
Cw_even even vss {0.15f*cap_scale*wire_scale}
Cw_odd_mid odd_mid vss {0.15f*cap_scale*wire_scale}
Cw_odd odd vss {0.15f*cap_scale*wire_scale}
Cw_even_late even_late vss {0.15f*cap_scale*wire_scale}
Cw_hold0_mid hold0_mid vss {0.15f*cap_scale*wire_scale}
Cw_hold0 hold0 vss {0.15f*cap_scale*wire_scale}
Cw_hold1_mid hold1_mid vss {0.15f*cap_scale*wire_scale}
Cw_hold1 hold1 vss {0.15f*cap_scale*wire_scale}
Cw_q0_mid q0_mid vss {0.15f*cap_scale*wire_scale}
Cw_q1_mid q1_mid vss {0.15f*cap_scale*wire_scale}
Cw_q2_mid q2_mid vss {0.15f*cap_scale*wire_scale}
Cw_q3_mid q3_mid vss {0.15f*cap_scale*wire_scale}

.ends deser1to4
