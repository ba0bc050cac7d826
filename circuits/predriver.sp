.subckt predriver in up dn vdd vss

* UP CHAIN
Nup1_p up_1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small load on the last data delay stage
Nup1_n up_1 in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small load on the last data delay stage
Nup2_p up_2 up_1 vdd vdd pmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=2.7e-07 pdej=2.7e-07 $ taper of 2.5
Nup2_n up_2 up_1 vss vss nmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=2.7e-07 pdej=2.7e-07 $ taper of 2.5
Nup3_p up_3 up_2 vdd vdd pmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ taper of 2.5
Nup3_n up_3 up_2 vss vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ taper of 2.5
Nup4_p up up_3 vdd vdd pmos_lvt l=20n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.16e-06 pdej=2.16e-06 $ sharper rise of the follower gate for a lone 1 after a run of zeros
Nup4_n up up_3 vss vss nmos_lvt l=20n nfin=28 asej=2.041e-14 adej=2.041e-14 psej=1.512e-06 pdej=1.512e-06 $ follower gate falls in 6 ps at ss

* DOWN CHAIN
Ndn1_p dn_1 in vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ small load on the last data delay stage
Ndn1_n dn_1 in vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ small load on the last data delay stage
Ndn2_p dn_2 dn_1 vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ taper of 3.5
Ndn2_n dn_2 dn_1 vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ taper of 3.5
Ndn3_p dn dn_2 vdd vdd pmos_lvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ pull-down gate rises in 13 ps at ss
Ndn3_n dn dn_2 vss vss nmos_lvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ pull-down gate falls in 9 ps at ss

* WIRE LOADS
Cw_up_1 up_1 vss {0.15f*cap_scale*wire_scale}
Cw_up_2 up_2 vss {0.15f*cap_scale*wire_scale}
Cw_up_3 up_3 vss {0.15f*cap_scale*wire_scale}
Cw_dn_1 dn_1 vss {0.15f*cap_scale*wire_scale}
Cw_dn_2 dn_2 vss {0.15f*cap_scale*wire_scale}

.ends predriver
