.subckt clock_rx in out vdd vss

* AC COUPLING
Ccouple in bias {400f*cap_scale} $ about seven times the gates on bias, so bias keeps 87 % of the pad swing at tt

* SELF-BIASED INVERTER
* The first two stages slice the slow edge of the line, so their threshold mismatch sets
* most of the spread of the high time. They are wide and slvt, because the spread falls
* with the root of the fin count and with the overdrive. clock_rx is counted at one
* sixteenth, so the width costs little energy.
Nbias_p amp bias vdd vdd pmos_slvt l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.382e-05 pdej=1.382e-05 $ wide, so a threshold shift moves the slicing point of the pad edge little
Nbias_n amp bias vss vss nmos_slvt l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.382e-05 pdej=1.382e-05 $ same as bias_p
Rfeedback amp bias {1.5k*res_scale} $ half of 3 kohm for twice the capacitance on bias, so bias settles as fast as with 128-fin stages

* RESTORING INVERTERS
Nstage1_p stage_1 amp vdd vdd pmos_slvt l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.382e-05 pdej=1.382e-05 $ slices the edge of amp, so as wide as the biased inverter
Nstage1_n stage_1 amp vss vss nmos_slvt l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.382e-05 pdej=1.382e-05 $ same as stage1_p
Nstage2_p stage_2 stage_1 vdd vdd pmos_slvt l=20n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=1.037e-05 pdej=1.037e-05 $ sharp edge into stage3, mismatch here counts less
Nstage2_n stage_2 stage_1 vss vss nmos_slvt l=20n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=1.037e-05 pdej=1.037e-05 $ same as stage2_p
Nstage3_p out stage_2 vdd vdd pmos_slvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.32e-06 pdej=4.32e-06 $ drives the spine input, 126 fins and 2 fF; five twelfths of the nmos sets the high time of out, and so the slicer clock spacing
Nstage3_n out stage_2 vss vss nmos_slvt l=20n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=1.037e-05 pdej=1.037e-05 $ drives the spine input, 126 fins and 2 fF, with sharp edges

* WIRE LOADS
Cw_bias bias vss {0.15f*cap_scale*wire_scale}
Cw_amp amp vss {0.15f*cap_scale*wire_scale}
Cw_stage_1 stage_1 vss {0.15f*cap_scale*wire_scale}
Cw_stage_2 stage_2 vss {0.15f*cap_scale*wire_scale}

.ends clock_rx
