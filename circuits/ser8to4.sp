.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd vss

* STREAM 0 ON Q
Nd4_in_up d4_in_p d4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd4_in_pck d4_node ck2qb d4_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd4_in_nck d4_node ck2q d4_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd4_in_down d4_in_n d4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd4_out_p d4_held d4_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd4_out_n d4_held d4_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd4_fb_up d4_fb_p d4_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_pck d4_node ck2q d4_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_nck d4_node ck2qb d4_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd4_fb_down d4_fb_n d4_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nstream0_a_up stream0_a_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s0 through this gate
Nstream0_a_pck stream0_node ck2qb stream0_a_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s0 through this gate
Nstream0_a_nck stream0_node ck2q stream0_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s0 through this gate
Nstream0_a_down stream0_a_n d0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s0 through this gate
Nstream0_b_up stream0_b_p d4_held vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream0_b_pck stream0_node ck2q stream0_b_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream0_b_nck stream0_node ck2qb stream0_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream0_b_down stream0_b_n d4_held vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream0_out_p s0 stream0_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire
Nstream0_out_n s0 stream0_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire

* STREAM 1 ON Q
Nd5_in_up d5_in_p d5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd5_in_pck d5_node ck2qb d5_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd5_in_nck d5_node ck2q d5_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd5_in_down d5_in_n d5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd5_out_p d5_held d5_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd5_out_n d5_held d5_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd5_fb_up d5_fb_p d5_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_pck d5_node ck2q d5_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_nck d5_node ck2qb d5_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd5_fb_down d5_fb_n d5_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nstream1_a_up stream1_a_p d1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s1 through this gate
Nstream1_a_pck stream1_node ck2qb stream1_a_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s1 through this gate
Nstream1_a_nck stream1_node ck2q stream1_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s1 through this gate
Nstream1_a_down stream1_a_n d1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, the late byte reaches s1 through this gate
Nstream1_b_up stream1_b_p d5_held vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream1_b_pck stream1_node ck2q stream1_b_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream1_b_nck stream1_node ck2qb stream1_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream1_b_down stream1_b_n d5_held vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream1_out_p s1 stream1_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire
Nstream1_out_n s1 stream1_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire

* STREAM 2 ON I
* d6 and d7 are caught while ck2q is high and passed on while ck2i is low. A second latch on I
* alone would close on the edge that launches the next byte.
Nd6_in_up d6_in_p d6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_in_pck d6_node ck2qb d6_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_in_nck d6_node ck2q d6_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_in_down d6_in_n d6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_out_p d6_held d6_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd6_out_n d6_held d6_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd6_fb_up d6_fb_p d6_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_pck d6_node ck2q d6_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_nck d6_node ck2qb d6_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_fb_down d6_fb_n d6_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_in_up d6_late_in_p d6_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_late_in_pck d6_late_node ck2i d6_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_late_in_nck d6_late_node ck2ib d6_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_late_in_down d6_late_in_n d6_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd6_late_out_p d6_late d6_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd6_late_out_n d6_late d6_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd6_late_fb_up d6_late_fb_p d6_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_pck d6_late_node ck2ib d6_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_nck d6_late_node ck2i d6_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd6_late_fb_down d6_late_fb_n d6_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nstream2_a_up stream2_a_p d6_late vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream2_a_pck stream2_node ck2ib stream2_a_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream2_a_nck stream2_node ck2i stream2_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream2_a_down stream2_a_n d6_late vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream2_b_up stream2_b_p d2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream2_b_pck stream2_node ck2i stream2_b_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream2_b_nck stream2_node ck2ib stream2_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream2_b_down stream2_b_n d2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream2_out_p s2 stream2_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire
Nstream2_out_n s2 stream2_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire

* STREAM 3 ON I
Nd7_in_up d7_in_p d7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_in_pck d7_node ck2qb d7_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_in_nck d7_node ck2q d7_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_in_down d7_in_n d7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_out_p d7_held d7_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd7_out_n d7_held d7_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd7_fb_up d7_fb_p d7_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_pck d7_node ck2q d7_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_nck d7_node ck2qb d7_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_fb_down d7_fb_n d7_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_in_up d7_late_in_p d7_held vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_late_in_pck d7_late_node ck2i d7_late_in_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_late_in_nck d7_late_node ck2ib d7_late_in_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_late_in_down d7_late_in_n d7_held vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the latch has more than 100 ps either side
Nd7_late_out_p d7_late d7_late_node vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd7_late_out_n d7_late d7_late_node vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ drives one mux or latch input
Nd7_late_fb_up d7_late_fb_p d7_late vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_pck d7_late_node ck2ib d7_late_fb_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_nck d7_late_node ck2i d7_late_fb_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nd7_late_fb_down d7_late_fb_n d7_late vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nstream3_a_up stream3_a_p d7_late vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream3_a_pck stream3_node ck2ib stream3_a_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream3_a_nck stream3_node ck2i stream3_a_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream3_a_down stream3_a_n d7_late vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins lvt, sets the stream edge after its I edge
Nstream3_b_up stream3_b_p d3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream3_b_pck stream3_node ck2i stream3_b_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream3_b_nck stream3_node ck2ib stream3_b_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream3_b_down stream3_b_n d3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the other branch
Nstream3_out_p s3 stream3_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire
Nstream3_out_n s3 stream3_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ retiming latch input and the stream wire

* WIRE LOADS
Cw_d4_in_p d4_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_node d4_node vss {0.15f*cap_scale*wire_scale}
Cw_d4_in_n d4_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d4_held d4_held vss {0.15f*cap_scale*wire_scale}
Cw_d4_fb_p d4_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d4_fb_n d4_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_stream0_a_p stream0_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream0_node stream0_node vss {0.15f*cap_scale*wire_scale}
Cw_stream0_a_n stream0_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream0_b_p stream0_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream0_b_n stream0_b_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_in_p d5_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_node d5_node vss {0.15f*cap_scale*wire_scale}
Cw_d5_in_n d5_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d5_held d5_held vss {0.15f*cap_scale*wire_scale}
Cw_d5_fb_p d5_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d5_fb_n d5_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_stream1_a_p stream1_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream1_node stream1_node vss {0.15f*cap_scale*wire_scale}
Cw_stream1_a_n stream1_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream1_b_p stream1_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream1_b_n stream1_b_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_in_p d6_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_node d6_node vss {0.15f*cap_scale*wire_scale}
Cw_d6_in_n d6_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_held d6_held vss {0.15f*cap_scale*wire_scale}
Cw_d6_fb_p d6_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_fb_n d6_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_in_p d6_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_node d6_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_in_n d6_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d6_late d6_late vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_fb_p d6_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d6_late_fb_n d6_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_stream2_a_p stream2_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream2_node stream2_node vss {0.15f*cap_scale*wire_scale}
Cw_stream2_a_n stream2_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream2_b_p stream2_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream2_b_n stream2_b_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_in_p d7_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_node d7_node vss {0.15f*cap_scale*wire_scale}
Cw_d7_in_n d7_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_held d7_held vss {0.15f*cap_scale*wire_scale}
Cw_d7_fb_p d7_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_fb_n d7_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_in_p d7_late_in_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_node d7_late_node vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_in_n d7_late_in_n vss {0.15f*cap_scale*wire_scale}
Cw_d7_late d7_late vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_fb_p d7_late_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_d7_late_fb_n d7_late_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_stream3_a_p stream3_a_p vss {0.15f*cap_scale*wire_scale}
Cw_stream3_node stream3_node vss {0.15f*cap_scale*wire_scale}
Cw_stream3_a_n stream3_a_n vss {0.15f*cap_scale*wire_scale}
Cw_stream3_b_p stream3_b_p vss {0.15f*cap_scale*wire_scale}
Cw_stream3_b_n stream3_b_n vss {0.15f*cap_scale*wire_scale}

.ends ser8to4
