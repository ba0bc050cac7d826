.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd vss

* CAPTURE, OPEN WHILE CK2Q HIGH
* Every bit is caught as ck2q falls, in the middle of the byte, so tx_d may change anywhere in the
* first 250 ps after tx_ck2 rises. d0 then leaves on the second ck4_0 window after the launching edge.
Nd0_in_up d0_in_p d0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd0_in_pck d0_node ck2qb d0_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd0_in_nck d0_node ck2q d0_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd0_in_down d0_in_n d0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd0_out_p d0_held d0_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd0_out_n d0_held d0_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd0_fb_up d0_fb_p d0_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd0_fb_pck d0_node ck2q d0_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd0_fb_nck d0_node ck2qb d0_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd0_fb_down d0_fb_n d0_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd1_in_up d1_in_p d1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd1_in_pck d1_node ck2qb d1_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd1_in_nck d1_node ck2q d1_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd1_in_down d1_in_n d1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd1_out_p d1_held d1_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd1_out_n d1_held d1_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd1_fb_up d1_fb_p d1_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd1_fb_pck d1_node ck2q d1_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd1_fb_nck d1_node ck2qb d1_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd1_fb_down d1_fb_n d1_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_in_up d2_in_p d2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd2_in_pck d2_node ck2qb d2_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd2_in_nck d2_node ck2q d2_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd2_in_down d2_in_n d2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd2_out_p d2_held d2_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd2_out_n d2_held d2_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd2_fb_up d2_fb_p d2_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_fb_pck d2_node ck2q d2_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_fb_nck d2_node ck2qb d2_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_fb_down d2_fb_n d2_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_in_up d3_in_p d3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd3_in_pck d3_node ck2qb d3_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd3_in_nck d3_node ck2q d3_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd3_in_down d3_in_n d3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd3_out_p d3_held d3_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd3_out_n d3_held d3_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd3_fb_up d3_fb_p d3_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_fb_pck d3_node ck2q d3_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_fb_nck d3_node ck2qb d3_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_fb_down d3_fb_n d3_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_in_up d4_in_p d4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd4_in_pck d4_node ck2qb d4_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd4_in_nck d4_node ck2q d4_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd4_in_down d4_in_n d4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd4_out_p d4_held d4_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd4_out_n d4_held d4_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd4_fb_up d4_fb_p d4_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_pck d4_node ck2q d4_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_nck d4_node ck2qb d4_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_down d4_fb_n d4_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_in_up d5_in_p d5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd5_in_pck d5_node ck2qb d5_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd5_in_nck d5_node ck2q d5_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd5_in_down d5_in_n d5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd5_out_p d5_held d5_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd5_out_n d5_held d5_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd5_fb_up d5_fb_p d5_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_pck d5_node ck2q d5_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_nck d5_node ck2qb d5_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_down d5_fb_n d5_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_in_up d6_in_p d6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd6_in_pck d6_node ck2qb d6_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd6_in_nck d6_node ck2q d6_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd6_in_down d6_in_n d6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd6_out_p d6_held d6_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd6_out_n d6_held d6_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd6_fb_up d6_fb_p d6_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_pck d6_node ck2q d6_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_nck d6_node ck2qb d6_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_down d6_fb_n d6_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_in_up d7_in_p d7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd7_in_pck d7_node ck2qb d7_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd7_in_nck d7_node ck2q d7_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd7_in_down d7_in_n d7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch closes in the middle of the byte
Nd7_out_p d7_held d7_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd7_out_n d7_held d7_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd7_fb_up d7_fb_p d7_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_pck d7_node ck2q d7_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_nck d7_node ck2qb d7_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_down d7_fb_n d7_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* D2 AND D3 HELD FOR I, OPEN WHILE CK2I LOW
* The capture latches open again while s2 and s3 still show d2 and d3.
Nd2_late_in_up d2_late_in_p d2_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd2_late_in_pck d2_late_node ck2i d2_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd2_late_in_nck d2_late_node ck2ib d2_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd2_late_in_down d2_late_in_n d2_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd2_late_out_p d2_late d2_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd2_late_out_n d2_late d2_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd2_late_fb_up d2_late_fb_p d2_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_late_fb_pck d2_late_node ck2ib d2_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_late_fb_nck d2_late_node ck2i d2_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd2_late_fb_down d2_late_fb_n d2_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_late_in_up d3_late_in_p d3_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd3_late_in_pck d3_late_node ck2i d3_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd3_late_in_nck d3_late_node ck2ib d3_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd3_late_in_down d3_late_in_n d3_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd3_late_out_p d3_late d3_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd3_late_out_n d3_late d3_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd3_late_fb_up d3_late_fb_p d3_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_late_fb_pck d3_late_node ck2ib d3_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_late_fb_nck d3_late_node ck2i d3_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd3_late_fb_down d3_late_fb_n d3_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* SECOND HALF, OPEN WHILE CK2Q LOW
* d4 to d7 leave after ck2q rises again, when the capture latches may already hold the next byte.
Nd4_late_in_up d4_late_in_p d4_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd4_late_in_pck d4_late_node ck2q d4_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd4_late_in_nck d4_late_node ck2qb d4_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd4_late_in_down d4_late_in_n d4_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd4_late_out_p d4_late d4_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd4_late_out_n d4_late d4_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd4_late_fb_up d4_late_fb_p d4_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_late_fb_pck d4_late_node ck2qb d4_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_late_fb_nck d4_late_node ck2q d4_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_late_fb_down d4_late_fb_n d4_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_late_in_up d5_late_in_p d5_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd5_late_in_pck d5_late_node ck2q d5_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd5_late_in_nck d5_late_node ck2qb d5_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd5_late_in_down d5_late_in_n d5_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd5_late_out_p d5_late d5_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd5_late_out_n d5_late d5_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd5_late_fb_up d5_late_fb_p d5_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_late_fb_pck d5_late_node ck2qb d5_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_late_fb_nck d5_late_node ck2q d5_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_late_fb_down d5_late_fb_n d5_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_in_up d6_late_in_p d6_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_late_in_pck d6_late_node ck2q d6_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_late_in_nck d6_late_node ck2qb d6_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_late_in_down d6_late_in_n d6_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_late_out_p d6_late d6_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd6_late_out_n d6_late d6_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd6_late_fb_up d6_late_fb_p d6_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_pck d6_late_node ck2qb d6_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_nck d6_late_node ck2q d6_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_down d6_late_fb_n d6_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_in_up d7_late_in_p d7_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_late_in_pck d7_late_node ck2q d7_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_late_in_nck d7_late_node ck2qb d7_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_late_in_down d7_late_in_n d7_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_late_out_p d7_late d7_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd7_late_out_n d7_late d7_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the next latch
Nd7_late_fb_up d7_late_fb_p d7_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_pck d7_late_node ck2qb d7_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_nck d7_late_node ck2q d7_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_down d7_late_fb_n d7_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* D6 AND D7 HELD FOR I, OPEN WHILE CK2I HIGH
* The latches before them open again as ck2q falls, while s2 and s3 still show d6 and d7.
Nd6_last_in_up d6_last_in_p d6_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_last_in_pck d6_last_node ck2ib d6_last_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_last_in_nck d6_last_node ck2i d6_last_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_last_in_down d6_last_in_n d6_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd6_last_out_p d6_last d6_last_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd6_last_out_n d6_last d6_last_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd6_last_fb_up d6_last_fb_p d6_last vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_last_fb_pck d6_last_node ck2i d6_last_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_last_fb_nck d6_last_node ck2ib d6_last_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_last_fb_down d6_last_fb_n d6_last vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_last_in_up d7_last_in_p d7_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_last_in_pck d7_last_node ck2ib d7_last_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_last_in_nck d7_last_node ck2i d7_last_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_last_in_down d7_last_in_n d7_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the input settled more than 100 ps before
Nd7_last_out_p d7_last d7_last_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd7_last_out_n d7_last d7_last_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives the keeper only
Nd7_last_fb_up d7_last_fb_p d7_last vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_last_fb_pck d7_last_node ck2i d7_last_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_last_fb_nck d7_last_node ck2ib d7_last_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_last_fb_down d7_last_fb_n d7_last vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* STREAM 0 ON Q, D0 WHILE CK2Q LOW
* Each branch takes the complement from the storage node of its latch, so no inverter follows the
* mux and the stream moves one gate after its clock.
Nstream0_a_up stream0_a_p d0_node vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream0_a_pck s0 ck2q stream0_a_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream0_a_nck s0 ck2qb stream0_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream0_a_down stream0_a_n d0_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream0_b_up stream0_b_p d4_late_node vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror of the other branch
Nstream0_b_pck s0 ck2qb stream0_b_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror of the other branch
Nstream0_b_nck s0 ck2q stream0_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream0_b_down stream0_b_n d4_late_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch

* STREAM 1 ON Q, D1 WHILE CK2Q LOW
Nstream1_a_up stream1_a_p d1_node vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream1_a_pck s1 ck2q stream1_a_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream1_a_nck s1 ck2qb stream1_a_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream1_a_down stream1_a_n d1_node vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream1_b_up stream1_b_p d5_late_node vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream1_b_pck s1 ck2qb stream1_b_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream1_b_nck s1 ck2q stream1_b_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream1_b_down stream1_b_n d5_late_node vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch

* STREAM 2 ON I, D2 WHILE CK2I HIGH
Nstream2_a_up stream2_a_p d2_late_node vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream2_a_pck s2 ck2ib stream2_a_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream2_a_nck s2 ck2i stream2_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream2_a_down stream2_a_n d2_late_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge, which must come within 85 ps of the ck4 edge at ss
Nstream2_b_up stream2_b_p d6_last_node vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror of the other branch
Nstream2_b_pck s2 ck2i stream2_b_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror of the other branch
Nstream2_b_nck s2 ck2ib stream2_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream2_b_down stream2_b_n d6_last_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch

* STREAM 3 ON I, D3 WHILE CK2I HIGH
Nstream3_a_up stream3_a_p d3_late_node vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream3_a_pck s3 ck2ib stream3_a_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream3_a_nck s3 ck2i stream3_a_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream3_a_down stream3_a_n d3_late_node vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the stream has more than 85 ps to its retiming edge
Nstream3_b_up stream3_b_p d7_last_node vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream3_b_pck s3 ck2i stream3_b_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream3_b_nck s3 ck2ib stream3_b_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch
Nstream3_b_down stream3_b_n d7_last_node vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror of the other branch

* WIRE LOADS
Cw_d0_in_p d0_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d0_node d0_node vss {0.15f*cap_scale*wire_scale}
Cw_d0_in_n d0_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d0_held d0_held vss {0.15f*cap_scale*wire_scale}
Cw_d0_fb_p d0_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d0_fb_n d0_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d1_in_p d1_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d1_node d1_node vss {0.15f*cap_scale*wire_scale}
Cw_d1_in_n d1_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d1_held d1_held vss {0.15f*cap_scale*wire_scale}
Cw_d1_fb_p d1_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d1_fb_n d1_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d2_in_p d2_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d2_node d2_node vss {0.15f*cap_scale*wire_scale}
Cw_d2_in_n d2_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d2_held d2_held vss {0.15f*cap_scale*wire_scale}
Cw_d2_fb_p d2_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d2_fb_n d2_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d3_in_p d3_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d3_node d3_node vss {0.15f*cap_scale*wire_scale}
Cw_d3_in_n d3_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d3_held d3_held vss {0.15f*cap_scale*wire_scale}
Cw_d3_fb_p d3_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d3_fb_n d3_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d4_in_p d4_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_node d4_node vss {0.15f*cap_scale*wire_scale}
Cw_d4_in_n d4_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d4_held d4_held vss {0.15f*cap_scale*wire_scale}
Cw_d4_fb_p d4_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_fb_n d4_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_in_p d5_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_node d5_node vss {0.15f*cap_scale*wire_scale}
Cw_d5_in_n d5_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_held d5_held vss {0.15f*cap_scale*wire_scale}
Cw_d5_fb_p d5_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_fb_n d5_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_in_p d6_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_node d6_node vss {0.15f*cap_scale*wire_scale}
Cw_d6_in_n d6_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_held d6_held vss {0.15f*cap_scale*wire_scale}
Cw_d6_fb_p d6_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_fb_n d6_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_in_p d7_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_node d7_node vss {0.15f*cap_scale*wire_scale}
Cw_d7_in_n d7_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_held d7_held vss {0.15f*cap_scale*wire_scale}
Cw_d7_fb_p d7_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_fb_n d7_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d2_late_in_p d2_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d2_late_node d2_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d2_late_in_n d2_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d2_late d2_late vss {0.15f*cap_scale*wire_scale}
Cw_d2_late_fb_p d2_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d2_late_fb_n d2_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d3_late_in_p d3_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d3_late_node d3_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d3_late_in_n d3_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d3_late d3_late vss {0.15f*cap_scale*wire_scale}
Cw_d3_late_fb_p d3_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d3_late_fb_n d3_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d4_late_in_p d4_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_late_node d4_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d4_late_in_n d4_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d4_late d4_late vss {0.15f*cap_scale*wire_scale}
Cw_d4_late_fb_p d4_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_late_fb_n d4_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_late_in_p d5_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_late_node d5_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d5_late_in_n d5_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_late d5_late vss {0.15f*cap_scale*wire_scale}
Cw_d5_late_fb_p d5_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_late_fb_n d5_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_in_p d6_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_node d6_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_in_n d6_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_late d6_late vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_fb_p d6_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_fb_n d6_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_in_p d7_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_node d7_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_in_n d7_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_late d7_late vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_fb_p d7_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_fb_n d7_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_last_in_p d6_last_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_last_node d6_last_node vss {0.15f*cap_scale*wire_scale}
Cw_d6_last_in_n d6_last_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_last d6_last vss {0.15f*cap_scale*wire_scale}
Cw_d6_last_fb_p d6_last_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_last_fb_n d6_last_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_last_in_p d7_last_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_last_node d7_last_node vss {0.15f*cap_scale*wire_scale}
Cw_d7_last_in_n d7_last_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_last d7_last vss {0.15f*cap_scale*wire_scale}
Cw_d7_last_fb_p d7_last_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_last_fb_n d7_last_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_stream0_a_p stream0_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream0_a_n stream0_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream0_b_p stream0_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream0_b_n stream0_b_n vss {0.15f*cap_scale*wire_scale}
Cw_stream1_a_p stream1_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream1_a_n stream1_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream1_b_p stream1_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream1_b_n stream1_b_n vss {0.15f*cap_scale*wire_scale}
Cw_stream2_a_p stream2_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream2_a_n stream2_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream2_b_p stream2_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream2_b_n stream2_b_n vss {0.15f*cap_scale*wire_scale}
Cw_stream3_a_p stream3_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream3_a_n stream3_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream3_b_p stream3_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream3_b_n stream3_b_n vss {0.15f*cap_scale*wire_scale}

.ends ser8to4
