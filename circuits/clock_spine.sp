.subckt clock_spine in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss

* TRUNK DRIVER
* The clock's high time changes with the threshold mismatch of every stage, the more the
* longer that stage's edges. Five inverters taper by about three from the 16 fins that
* clock_rx drives, so no stage has a slow edge, and an even count to every tap keeps the polarity.
* Each pmos is wider than its nmos so the rising and falling edges match.
Nstage1_p stage_1 in vdd vdd pmos_slvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ 16 fins on clock_rx's output, the pmos wider to centre the duty cycle
Nstage1_n stage_1 in vss vss nmos_slvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=3.78e-07 pdej=3.78e-07 $ 16 fins on clock_rx's output, the pmos wider to centre the duty cycle
Nstage2_p stage_2 stage_1 vdd vdd pmos_slvt l=20n nfin=22 asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06 $ taper of two and a half keeps the input stage's edge short
Nstage2_n stage_2 stage_1 vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ taper of two and a half keeps the input stage's edge short
Nstage3_p stage_3 stage_2 vdd vdd pmos_slvt l=20n nfin=60 asej=4.374e-14 adej=4.374e-14 psej=3.24e-06 pdej=3.24e-06 $ taper of about three
Nstage3_n stage_3 stage_2 vss vss nmos_slvt l=20n nfin=46 asej=3.353e-14 adej=3.353e-14 psej=2.484e-06 pdej=2.484e-06 $ taper of about three
Nstage4_p stage_4 stage_3 vdd vdd pmos_slvt l=20n nfin=160 asej=1.166e-13 adej=1.166e-13 psej=8.64e-06 pdej=8.64e-06 $ taper of about three
Nstage4_n stage_4 stage_3 vss vss nmos_slvt l=20n nfin=120 asej=8.748e-14 adej=8.748e-14 psej=6.48e-06 pdej=6.48e-06 $ taper of about three
Ntrunk_p trunk stage_4 vdd vdd pmos_slvt l=20n nfin=420 asej=3.062e-13 adej=3.062e-13 psej=2.268e-05 pdej=2.268e-05 $ 90 fF and 17 tap inputs, edges of 6 ps at tt and 9 ps at ss
Ntrunk_n trunk stage_4 vss vss nmos_slvt l=20n nfin=320 asej=2.333e-13 adej=2.333e-13 psej=1.728e-05 pdej=1.728e-05 $ 90 fF and 17 tap inputs, edges of 6 ps at tt and 9 ps at ss

* TAP BUFFERS
* One inverter at each bit gives its delay_trim a sharp edge and keeps that bit's load off the
* trunk. tap16 is the far end of the trunk.
Ntap0_p tap0 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap0_n tap0 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap1_p tap1 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap1_n tap1 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap2_p tap2 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap2_n tap2 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap3_p tap3 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap3_n tap3 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap4_p tap4 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap4_n tap4 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap5_p tap5 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap5_n tap5 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap6_p tap6 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap6_n tap6 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap7_p tap7 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap7_n tap7 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap8_p tap8 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap8_n tap8 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap9_p tap9 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap9_n tap9 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap10_p tap10 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap10_n tap10 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap11_p tap11 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap11_n tap11 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap12_p tap12 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap12_n tap12 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap13_p tap13 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap13_n tap13 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap14_p tap14 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap14_n tap14 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap15_p tap15 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap15_n tap15 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap16_p tap16 trunk vdd vdd pmos_slvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap16_n tap16 trunk vss vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ wide, so its mismatch on the trunk edge moves the high time little

* WIRE LOADS
* The trunk runs 18 bump pitches along the slice. Wires are extracted as capacitance only, so
* the 17 segments of the stated 90 fF between the taps sit on one node.
Cw_trunk trunk vss {90f*cap_scale*wire_scale}
Cw_stage_1 stage_1 vss {0.15f*cap_scale*wire_scale}
Cw_stage_2 stage_2 vss {0.15f*cap_scale*wire_scale}
Cw_stage_3 stage_3 vss {0.15f*cap_scale*wire_scale}
Cw_stage_4 stage_4 vss {0.15f*cap_scale*wire_scale}
Cw_tap0 tap0 vss {0.15f*cap_scale*wire_scale}
Cw_tap1 tap1 vss {0.15f*cap_scale*wire_scale}
Cw_tap2 tap2 vss {0.15f*cap_scale*wire_scale}
Cw_tap3 tap3 vss {0.15f*cap_scale*wire_scale}
Cw_tap4 tap4 vss {0.15f*cap_scale*wire_scale}
Cw_tap5 tap5 vss {0.15f*cap_scale*wire_scale}
Cw_tap6 tap6 vss {0.15f*cap_scale*wire_scale}
Cw_tap7 tap7 vss {0.15f*cap_scale*wire_scale}
Cw_tap8 tap8 vss {0.15f*cap_scale*wire_scale}
Cw_tap9 tap9 vss {0.15f*cap_scale*wire_scale}
Cw_tap10 tap10 vss {0.15f*cap_scale*wire_scale}
Cw_tap11 tap11 vss {0.15f*cap_scale*wire_scale}
Cw_tap12 tap12 vss {0.15f*cap_scale*wire_scale}
Cw_tap13 tap13 vss {0.15f*cap_scale*wire_scale}
Cw_tap14 tap14 vss {0.15f*cap_scale*wire_scale}
Cw_tap15 tap15 vss {0.15f*cap_scale*wire_scale}
Cw_tap16 tap16 vss {0.15f*cap_scale*wire_scale}

.ends clock_spine
