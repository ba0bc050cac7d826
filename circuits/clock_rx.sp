.subckt clock_rx in out vdd vss

* AC COUPLING
Ccouple in bias {20f*cap_scale} $ well above the 2-fin gate it feeds, so little of the swing is lost

* SELF-BIASED INVERTER
Nbias_p amp bias vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small gate, so Ccouple keeps most of the swing
Nbias_n amp bias vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small gate, so Ccouple keeps most of the swing
Rfeedback amp bias {20k*res_scale} $ 0.4 ns with Ccouple, settled well inside 5 ns

* RESTORING INVERTERS
Nstage1_p stage_1 amp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the biased node
Nstage1_n stage_1 amp vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the biased node
Nstage2_p stage_2 stage_1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ taper of two
Nstage2_n stage_2 stage_1 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ taper of two
Nstage3_p out stage_2 vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ wider than the NMOS to centre the duty cycle
Nstage3_n out stage_2 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ drives the delay_trim input, 4 fins and 3 fF

* WIRE LOADS
Cw_bias bias vss {0.15f*cap_scale*wire_scale}
Cw_amp amp vss {0.15f*cap_scale*wire_scale}
Cw_stage_1 stage_1 vss {0.15f*cap_scale*wire_scale}
Cw_stage_2 stage_2 vss {0.15f*cap_scale*wire_scale}

.ends clock_rx
