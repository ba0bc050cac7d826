.subckt clock_rx in out vdd vss

* AC COUPLING
Ccouple in bias {200f*cap_scale} $ about seven times the gates on bias, so bias keeps 87 % of the pad swing at tt

* SELF-BIASED INVERTER
* The first two stages slice the slow edge of the line, so their threshold mismatch sets
* most of the spread of the high time. They are wide and slvt, because the spread falls
* with the root of the fin count and with the overdrive. clock_rx is counted at one
* sixteenth, so the width costs little energy.
Nbias_p amp bias vdd vdd pmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ wide, so a threshold shift moves the slicing point of the pad edge little
Nbias_n amp bias vss vss nmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ same as bias_p
Rfeedback amp bias {3k*res_scale} $ with Ccouple and the gates, bias settles within 0.05 mV in about 3.3 ns from start-up at tt and ss_cold

* RESTORING INVERTERS
Nstage1_p stage_1 amp vdd vdd pmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ slices the edge of amp, so as wide as the biased inverter
Nstage1_n stage_1 amp vss vss nmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ same as stage1_p
Nstage2_p stage_2 stage_1 vdd vdd pmos_slvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06 $ sharp edge into stage3, mismatch here counts less
Nstage2_n stage_2 stage_1 vss vss nmos_slvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06 $ same as stage2_p
Nstage3_p out stage_2 vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ drives the spine input, 16 fins and 2 fF; half the nmos, which shortens the high time by the 0.9 ps that delay_trim and clock_buf add
Nstage3_n out stage_2 vss vss nmos_slvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.592e-06 pdej=2.592e-06 $ drives the spine input, 16 fins and 2 fF, with sharp edges

* WIRE LOADS
Cw_bias bias vss {0.15f*cap_scale*wire_scale}
Cw_amp amp vss {0.15f*cap_scale*wire_scale}
Cw_stage_1 stage_1 vss {0.15f*cap_scale*wire_scale}
Cw_stage_2 stage_2 vss {0.15f*cap_scale*wire_scale}

.ends clock_rx
