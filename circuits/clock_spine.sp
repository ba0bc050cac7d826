.subckt clock_spine in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss

* TRUNK DRIVER
* The clock's high time changes with the threshold mismatch of every stage, the more the
* longer that stage's edges and the fewer its fins. Five inverters taper by two to two and a
* half from a 126-fin first stage, so no stage has a slow edge and none is small, and an even
* count to every tap keeps the polarity.
* Each pmos is wider than its nmos so the rising and falling edges match.
Nstage1_p stage_1 in vdd vdd pmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ 126 fins on clock_rx's output, wide because the smallest stage sets most of the spine's spread of the high time
Nstage1_n stage_1 in vss vss nmos_slvt l=20n nfin=54 asej=3.937e-14 adej=3.937e-14 psej=2.916e-06 pdej=2.916e-06 $ the pmos wider to centre the duty cycle
Nstage2_p stage_2 stage_1 vdd vdd pmos_slvt l=20n nfin=168 asej=1.225e-13 adej=1.225e-13 psej=9.072e-06 pdej=9.072e-06 $ taper of about two and a third
Nstage2_n stage_2 stage_1 vss vss nmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ taper of about two and a third
Nstage3_p stage_3 stage_2 vdd vdd pmos_slvt l=20n nfin=400 asej=2.916e-13 adej=2.916e-13 psej=2.16e-05 pdej=2.16e-05 $ taper of about two and a third
Nstage3_n stage_3 stage_2 vss vss nmos_slvt l=20n nfin=300 asej=2.187e-13 adej=2.187e-13 psej=1.62e-05 pdej=1.62e-05 $ taper of about two and a third
Nstage4_p stage_4 stage_3 vdd vdd pmos_slvt l=20n nfin=840 asej=6.124e-13 adej=6.124e-13 psej=4.536e-05 pdej=4.536e-05 $ taper of two
Nstage4_n stage_4 stage_3 vss vss nmos_slvt l=20n nfin=640 asej=4.666e-13 adej=4.666e-13 psej=3.456e-05 pdej=3.456e-05 $ taper of two
Ntrunk_p trunk stage_4 vdd vdd pmos_slvt l=20n nfin=1680 asej=1.225e-12 adej=1.225e-12 psej=9.072e-05 pdej=9.072e-05 $ 90 fF and 17 tap inputs of 162 fins, wide so the taps see sharp edges
Ntrunk_n trunk stage_4 vss vss nmos_slvt l=20n nfin=1280 asej=9.331e-13 adej=9.331e-13 psej=6.912e-05 pdej=6.912e-05 $ 90 fF and 17 tap inputs of 162 fins, wide so the taps see sharp edges

* TAP BUFFERS
* One inverter at each bit gives its delay_trim a sharp edge and keeps that bit's load off the
* trunk. tap16 is the far end of the trunk.
Ntap0_p tap0 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap0_n tap0 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap1_p tap1 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap1_n tap1 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap2_p tap2 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap2_n tap2 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap3_p tap3 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap3_n tap3 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap4_p tap4 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap4_n tap4 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap5_p tap5 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap5_n tap5 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap6_p tap6 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap6_n tap6 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap7_p tap7 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap7_n tap7 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap8_p tap8 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap8_n tap8 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap9_p tap9 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap9_n tap9 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap10_p tap10 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap10_n tap10 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap11_p tap11 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap11_n tap11 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap12_p tap12 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap12_n tap12 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap13_p tap13 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap13_n tap13 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap14_p tap14 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap14_n tap14 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap15_p tap15 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap15_n tap15 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap16_p tap16 trunk vdd vdd pmos_slvt l=20n nfin=90 asej=6.561e-14 adej=6.561e-14 psej=4.86e-06 pdej=4.86e-06 $ wide, so its mismatch on the trunk edge moves the high time little
Ntap16_n tap16 trunk vss vss nmos_slvt l=20n nfin=72 asej=5.249e-14 adej=5.249e-14 psej=3.888e-06 pdej=3.888e-06 $ wide, so its mismatch on the trunk edge moves the high time little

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
