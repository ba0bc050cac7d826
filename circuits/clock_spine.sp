.subckt clock_spine in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss

* TRUNK DRIVER
Ndrive1_p mid in vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ taper of three into the trunk driver
Ndrive1_n mid in vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ taper of three into the trunk driver
Ndrive2_p tap0 mid vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ about 90 fF of wire and 17 trim inputs
Ndrive2_n tap0 mid vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ about 90 fF of wire and 17 trim inputs

* SPINE WIRE
* 90 fF over 17 segments between the taps; tap16 is the far end.
Cw_tap0 tap0 vss {90f/17*cap_scale*wire_scale}
Cw_tap1 tap1 vss {90f/17*cap_scale*wire_scale}
Cw_tap2 tap2 vss {90f/17*cap_scale*wire_scale}
Cw_tap3 tap3 vss {90f/17*cap_scale*wire_scale}
Cw_tap4 tap4 vss {90f/17*cap_scale*wire_scale}
Cw_tap5 tap5 vss {90f/17*cap_scale*wire_scale}
Cw_tap6 tap6 vss {90f/17*cap_scale*wire_scale}
Cw_tap7 tap7 vss {90f/17*cap_scale*wire_scale}
Cw_tap8 tap8 vss {90f/17*cap_scale*wire_scale}
Cw_tap9 tap9 vss {90f/17*cap_scale*wire_scale}
Cw_tap10 tap10 vss {90f/17*cap_scale*wire_scale}
Cw_tap11 tap11 vss {90f/17*cap_scale*wire_scale}
Cw_tap12 tap12 vss {90f/17*cap_scale*wire_scale}
Cw_tap13 tap13 vss {90f/17*cap_scale*wire_scale}
Cw_tap14 tap14 vss {90f/17*cap_scale*wire_scale}
Cw_tap15 tap15 vss {90f/17*cap_scale*wire_scale}
Cw_tap16 tap16 vss {90f/17*cap_scale*wire_scale}
Cw_mid mid vss {0.15f*cap_scale*wire_scale}

.ends clock_spine
