* rxclock: receive clock path, trim sweep and energy

* CORNER
* The corner's header or the sign-off tool supplies the models, .temp and the corner parameters.
* A .temp of the deck's own would come after the header's and override it.
.param code=40

.include ../circuits/clock_spine.sp
.include ../circuits/delay_trim.sp
.include ../circuits/clock_buf.sp
.include ../circuits/clkdiv_rx.sp
.include ../circuits/slicer.sp
.include ../circuits/deser1to4.sp

.subckt bench_inverter in out vdd vss
Nbench_p out in vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ small driver for the reset and the logic loads
Nbench_n out in vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ small driver for the reset and the logic loads
.ends bench_inverter

* SUPPLIES
* Each block has its own supply so that its energy can be read.
Vbench vdd 0 {vdd}
Vtrim vdd_trim 0 {vdd}
Vcode vdd_code 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vspine vdd_spine 0 {vdd}
Vground vss 0 0

* CLOCK AND RESET
* A copy of the clock_rx output stage, driven by sharp edges, feeds clock_spine, whose far tap
* is the trim input.
Vclock clock_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
Nclock_p spine_in clock_source vdd vdd pmos_slvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.32e-06 pdej=4.32e-06 $ as the clock_rx output stage, five twelfths of its nmos
Nclock_n spine_in clock_source 0 0 nmos_slvt l=20n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=1.037e-05 pdej=1.037e-05 $ as the clock_rx output stage
Cwire_spine_in spine_in 0 {2f*cap_scale*wire_scale}
Xspine spine_in spine0 spine1 spine2 spine3 spine4 spine5 spine6 spine7 spine8 spine9 spine10 spine11 spine12 spine13 spine14 spine15 trim_in vdd_spine 0 clock_spine

* TRIM INPUTS OF THE OTHER SIXTEEN BITS
* On the bench supply, so that the trim energy is this bit's alone.
Nload0_pass_n spine0 vdd load0_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload0_pass_p spine0 vss load0_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload0_inv_p load0_b spine0 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload0_inv_n load0_b spine0 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload1_pass_n spine1 vdd load1_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload1_pass_p spine1 vss load1_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload1_inv_p load1_b spine1 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload1_inv_n load1_b spine1 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload2_pass_n spine2 vdd load2_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload2_pass_p spine2 vss load2_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload2_inv_p load2_b spine2 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload2_inv_n load2_b spine2 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload3_pass_n spine3 vdd load3_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload3_pass_p spine3 vss load3_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload3_inv_p load3_b spine3 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload3_inv_n load3_b spine3 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload4_pass_n spine4 vdd load4_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload4_pass_p spine4 vss load4_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload4_inv_p load4_b spine4 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload4_inv_n load4_b spine4 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload5_pass_n spine5 vdd load5_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload5_pass_p spine5 vss load5_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload5_inv_p load5_b spine5 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload5_inv_n load5_b spine5 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload6_pass_n spine6 vdd load6_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload6_pass_p spine6 vss load6_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload6_inv_p load6_b spine6 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload6_inv_n load6_b spine6 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload7_pass_n spine7 vdd load7_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload7_pass_p spine7 vss load7_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload7_inv_p load7_b spine7 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload7_inv_n load7_b spine7 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload8_pass_n spine8 vdd load8_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload8_pass_p spine8 vss load8_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload8_inv_p load8_b spine8 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload8_inv_n load8_b spine8 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload9_pass_n spine9 vdd load9_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload9_pass_p spine9 vss load9_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload9_inv_p load9_b spine9 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload9_inv_n load9_b spine9 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload10_pass_n spine10 vdd load10_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload10_pass_p spine10 vss load10_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload10_inv_p load10_b spine10 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload10_inv_n load10_b spine10 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload11_pass_n spine11 vdd load11_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload11_pass_p spine11 vss load11_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload11_inv_p load11_b spine11 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload11_inv_n load11_b spine11 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload12_pass_n spine12 vdd load12_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload12_pass_p spine12 vss load12_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload12_inv_p load12_b spine12 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload12_inv_n load12_b spine12 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload13_pass_n spine13 vdd load13_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload13_pass_p spine13 vss load13_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload13_inv_p load13_b spine13 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload13_inv_n load13_b spine13 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload14_pass_n spine14 vdd load14_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload14_pass_p spine14 vss load14_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload14_inv_p load14_b spine14 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload14_inv_n load14_b spine14 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload15_pass_n spine15 vdd load15_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload15_pass_p spine15 vss load15_a vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as the delay_trim pass gate
Nload15_inv_p load15_b spine15 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Nload15_inv_n load15_b spine15 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as the delay_trim split inverter
Vreset reset_source 0 pwl(0 0 330p 0 342p {vdd})
Xreset_stage reset_source rst vdd 0 bench_inverter

* TRIM CODE
* Each control is held through 2 kohm, about a kit buffer.
Rset0 vdd_code t0 {code>0 ? 2k : 1t}
Rclear0 t0 0 {code>0 ? 1t : 2k}
Rset1 vdd_code t1 {code>1 ? 2k : 1t}
Rclear1 t1 0 {code>1 ? 1t : 2k}
Rset2 vdd_code t2 {code>2 ? 2k : 1t}
Rclear2 t2 0 {code>2 ? 1t : 2k}
Rset3 vdd_code t3 {code>3 ? 2k : 1t}
Rclear3 t3 0 {code>3 ? 1t : 2k}
Rset4 vdd_code t4 {code>4 ? 2k : 1t}
Rclear4 t4 0 {code>4 ? 1t : 2k}
Rset5 vdd_code t5 {code>5 ? 2k : 1t}
Rclear5 t5 0 {code>5 ? 1t : 2k}
Rset6 vdd_code t6 {code>6 ? 2k : 1t}
Rclear6 t6 0 {code>6 ? 1t : 2k}
Rset7 vdd_code t7 {code>7 ? 2k : 1t}
Rclear7 t7 0 {code>7 ? 1t : 2k}
Rset8 vdd_code t8 {code>8 ? 2k : 1t}
Rclear8 t8 0 {code>8 ? 1t : 2k}
Rset9 vdd_code t9 {code>9 ? 2k : 1t}
Rclear9 t9 0 {code>9 ? 1t : 2k}
Rset10 vdd_code t10 {code>10 ? 2k : 1t}
Rclear10 t10 0 {code>10 ? 1t : 2k}
Rset11 vdd_code t11 {code>11 ? 2k : 1t}
Rclear11 t11 0 {code>11 ? 1t : 2k}
Rset12 vdd_code t12 {code>12 ? 2k : 1t}
Rclear12 t12 0 {code>12 ? 1t : 2k}
Rset13 vdd_code t13 {code>13 ? 2k : 1t}
Rclear13 t13 0 {code>13 ? 1t : 2k}
Rset14 vdd_code t14 {code>14 ? 2k : 1t}
Rclear14 t14 0 {code>14 ? 1t : 2k}
Rset15 vdd_code t15 {code>15 ? 2k : 1t}
Rclear15 t15 0 {code>15 ? 1t : 2k}
Rset16 vdd_code t16 {code>16 ? 2k : 1t}
Rclear16 t16 0 {code>16 ? 1t : 2k}
Rset17 vdd_code t17 {code>17 ? 2k : 1t}
Rclear17 t17 0 {code>17 ? 1t : 2k}
Rset18 vdd_code t18 {code>18 ? 2k : 1t}
Rclear18 t18 0 {code>18 ? 1t : 2k}
Rset19 vdd_code t19 {code>19 ? 2k : 1t}
Rclear19 t19 0 {code>19 ? 1t : 2k}
Rset20 vdd_code t20 {code>20 ? 2k : 1t}
Rclear20 t20 0 {code>20 ? 1t : 2k}
Rset21 vdd_code t21 {code>21 ? 2k : 1t}
Rclear21 t21 0 {code>21 ? 1t : 2k}
Rset22 vdd_code t22 {code>22 ? 2k : 1t}
Rclear22 t22 0 {code>22 ? 1t : 2k}
Rset23 vdd_code t23 {code>23 ? 2k : 1t}
Rclear23 t23 0 {code>23 ? 1t : 2k}
Rset24 vdd_code t24 {code>24 ? 2k : 1t}
Rclear24 t24 0 {code>24 ? 1t : 2k}
Rset25 vdd_code t25 {code>25 ? 2k : 1t}
Rclear25 t25 0 {code>25 ? 1t : 2k}
Rset26 vdd_code t26 {code>26 ? 2k : 1t}
Rclear26 t26 0 {code>26 ? 1t : 2k}
Rset27 vdd_code t27 {code>27 ? 2k : 1t}
Rclear27 t27 0 {code>27 ? 1t : 2k}
Rset28 vdd_code t28 {code>28 ? 2k : 1t}
Rclear28 t28 0 {code>28 ? 1t : 2k}
Rset29 vdd_code t29 {code>29 ? 2k : 1t}
Rclear29 t29 0 {code>29 ? 1t : 2k}
Rset30 vdd_code t30 {code>30 ? 2k : 1t}
Rclear30 t30 0 {code>30 ? 1t : 2k}
Rset31 vdd_code t31 {code>31 ? 2k : 1t}
Rclear31 t31 0 {code>31 ? 1t : 2k}
Rset32 vdd_code t32 {code>32 ? 2k : 1t}
Rclear32 t32 0 {code>32 ? 1t : 2k}
Rset33 vdd_code t33 {code>33 ? 2k : 1t}
Rclear33 t33 0 {code>33 ? 1t : 2k}
Rset34 vdd_code t34 {code>34 ? 2k : 1t}
Rclear34 t34 0 {code>34 ? 1t : 2k}
Rset35 vdd_code t35 {code>35 ? 2k : 1t}
Rclear35 t35 0 {code>35 ? 1t : 2k}
Rset36 vdd_code t36 {code>36 ? 2k : 1t}
Rclear36 t36 0 {code>36 ? 1t : 2k}
Rset37 vdd_code t37 {code>37 ? 2k : 1t}
Rclear37 t37 0 {code>37 ? 1t : 2k}
Rset38 vdd_code t38 {code>38 ? 2k : 1t}
Rclear38 t38 0 {code>38 ? 1t : 2k}
Rset39 vdd_code t39 {code>39 ? 2k : 1t}
Rclear39 t39 0 {code>39 ? 1t : 2k}
Rset40 vdd_code t40 {code>40 ? 2k : 1t}
Rclear40 t40 0 {code>40 ? 1t : 2k}
Rset41 vdd_code t41 {code>41 ? 2k : 1t}
Rclear41 t41 0 {code>41 ? 1t : 2k}
Rset42 vdd_code t42 {code>42 ? 2k : 1t}
Rclear42 t42 0 {code>42 ? 1t : 2k}
Rset43 vdd_code t43 {code>43 ? 2k : 1t}
Rclear43 t43 0 {code>43 ? 1t : 2k}
Rset44 vdd_code t44 {code>44 ? 2k : 1t}
Rclear44 t44 0 {code>44 ? 1t : 2k}
Rset45 vdd_code t45 {code>45 ? 2k : 1t}
Rclear45 t45 0 {code>45 ? 1t : 2k}
Rset46 vdd_code t46 {code>46 ? 2k : 1t}
Rclear46 t46 0 {code>46 ? 1t : 2k}
Rset47 vdd_code t47 {code>47 ? 2k : 1t}
Rclear47 t47 0 {code>47 ? 1t : 2k}
Rset48 vdd_code t48 {code>48 ? 2k : 1t}
Rclear48 t48 0 {code>48 ? 1t : 2k}
Rset49 vdd_code t49 {code>49 ? 2k : 1t}
Rclear49 t49 0 {code>49 ? 1t : 2k}
Rset50 vdd_code t50 {code>50 ? 2k : 1t}
Rclear50 t50 0 {code>50 ? 1t : 2k}
Rset51 vdd_code t51 {code>51 ? 2k : 1t}
Rclear51 t51 0 {code>51 ? 1t : 2k}
Rset52 vdd_code t52 {code>52 ? 2k : 1t}
Rclear52 t52 0 {code>52 ? 1t : 2k}
Rset53 vdd_code t53 {code>53 ? 2k : 1t}
Rclear53 t53 0 {code>53 ? 1t : 2k}
Rset54 vdd_code t54 {code>54 ? 2k : 1t}
Rclear54 t54 0 {code>54 ? 1t : 2k}
Rset55 vdd_code t55 {code>55 ? 2k : 1t}
Rclear55 t55 0 {code>55 ? 1t : 2k}
Rset56 vdd_code t56 {code>56 ? 2k : 1t}
Rclear56 t56 0 {code>56 ? 1t : 2k}
Rset57 vdd_code t57 {code>57 ? 2k : 1t}
Rclear57 t57 0 {code>57 ? 1t : 2k}
Rset58 vdd_code t58 {code>58 ? 2k : 1t}
Rclear58 t58 0 {code>58 ? 1t : 2k}
Rset59 vdd_code t59 {code>59 ? 2k : 1t}
Rclear59 t59 0 {code>59 ? 1t : 2k}
Rset60 vdd_code t60 {code>60 ? 2k : 1t}
Rclear60 t60 0 {code>60 ? 1t : 2k}
Rset61 vdd_code t61 {code>61 ? 2k : 1t}
Rclear61 t61 0 {code>61 ? 1t : 2k}
Rset62 vdd_code t62 {code>62 ? 2k : 1t}
Rclear62 t62 0 {code>62 ? 1t : 2k}
Rset63 vdd_code t63 {code>63 ? 2k : 1t}
Rclear63 t63 0 {code>63 ? 1t : 2k}
Rset64 vdd_code t64 {code>64 ? 2k : 1t}
Rclear64 t64 0 {code>64 ? 1t : 2k}
Rset65 vdd_code t65 {code>65 ? 2k : 1t}
Rclear65 t65 0 {code>65 ? 1t : 2k}
Rset66 vdd_code t66 {code>66 ? 2k : 1t}
Rclear66 t66 0 {code>66 ? 1t : 2k}
Rset67 vdd_code t67 {code>67 ? 2k : 1t}
Rclear67 t67 0 {code>67 ? 1t : 2k}
Rset68 vdd_code t68 {code>68 ? 2k : 1t}
Rclear68 t68 0 {code>68 ? 1t : 2k}
Rset69 vdd_code t69 {code>69 ? 2k : 1t}
Rclear69 t69 0 {code>69 ? 1t : 2k}
Rset70 vdd_code t70 {code>70 ? 2k : 1t}
Rclear70 t70 0 {code>70 ? 1t : 2k}
Rset71 vdd_code t71 {code>71 ? 2k : 1t}
Rclear71 t71 0 {code>71 ? 1t : 2k}
Rset72 vdd_code t72 {code>72 ? 2k : 1t}
Rclear72 t72 0 {code>72 ? 1t : 2k}
Rset73 vdd_code t73 {code>73 ? 2k : 1t}
Rclear73 t73 0 {code>73 ? 1t : 2k}
Rset74 vdd_code t74 {code>74 ? 2k : 1t}
Rclear74 t74 0 {code>74 ? 1t : 2k}
Rset75 vdd_code t75 {code>75 ? 2k : 1t}
Rclear75 t75 0 {code>75 ? 1t : 2k}
Rset76 vdd_code t76 {code>76 ? 2k : 1t}
Rclear76 t76 0 {code>76 ? 1t : 2k}
Rset77 vdd_code t77 {code>77 ? 2k : 1t}
Rclear77 t77 0 {code>77 ? 1t : 2k}
Rset78 vdd_code t78 {code>78 ? 2k : 1t}
Rclear78 t78 0 {code>78 ? 1t : 2k}
Rset79 vdd_code t79 {code>79 ? 2k : 1t}
Rclear79 t79 0 {code>79 ? 1t : 2k}

* CLOCK PATH
Xtrim trim_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 trim_out vdd_trim 0 delay_trim
Xbuf trim_out ckp ckn vdd_buf 0 clock_buf
Cwire_ckp ckp 0 {3f*cap_scale*wire_scale}
Cwire_ckn ckn 0 {3f*cap_scale*wire_scale}
Xdiv ckp ckn rst c4m c4mb c4s c4sb c2 c2b c1 c1b vdd_div 0 clkdiv_rx

* LOADS
Vinput input_source 0 0.25
Rinput input_source inp 50
Vref ref_source 0 0.2
Rref ref_source ref 2k
Cref ref 0 {200f*cap_scale}
Xslicer_a ckp inp ref qa qa_bar vdd 0 slicer
Xslicer_b ckn inp ref qb qb_bar vdd 0 slicer
Xdeser_a qa c4m c4mb c2 c2b a0 a1 a2 a3 vdd 0 deser1to4
Xdeser_b qb c4s c4sb c2 c2b b0 b1 b2 b3 vdd 0 deser1to4
Cwire_c4m c4m 0 {2f*cap_scale*wire_scale}
Cwire_c4mb c4mb 0 {2f*cap_scale*wire_scale}
Cwire_c4s c4s 0 {2f*cap_scale*wire_scale}
Cwire_c4sb c4sb 0 {2f*cap_scale*wire_scale}
Cwire_c2 c2 0 {2f*cap_scale*wire_scale}
Cwire_c2b c2b 0 {2f*cap_scale*wire_scale}
Cwire_c1 c1 0 {2f*cap_scale*wire_scale}
Cwire_c1b c1b 0 {2f*cap_scale*wire_scale}
Xlogic_c2 c2 logic_c2 vdd 0 bench_inverter
Xlogic_c1 c1 logic_c1 vdd 0 bench_inverter

.options method=gear maxord=2

.control
set codes = ( 0 1 2 3 4 7 8 20 40 60 76 77 78 79 80 )
let count = 15
let rise_ps = vector(count)
let fall_ps = vector(count)
let spacing_ps = vector(count)
let code_list = vector(count)
let failures = 0
let i = 0

* SWEEP
* The open steps leave their capacitors floating, so every run starts from uic. Each delay is
* taken stage group by stage group (a4, a10, out), each group shorter than one period.
foreach c $codes
  alterparam code=$c
  reset
  tran 1p 1n 0 1p uic
  let supply = v(vdd)[length(v(vdd))-1]
  let half = supply/2
  let in_rise = -1
  let a4_rise = -1
  let a10_rise = -1
  let out_rise = -1
  let in_fall = -1
  let a4_fall = -1
  let a10_fall = -1
  let out_fall = -1
  let ckp_rise = -1
  let ckn_rise = -1
  meas tran in_rise when v(trim_in)=$&half rise=1 td=500p
  meas tran a4_rise when v(xtrim.a4)=$&half rise=1 td=$&in_rise
  meas tran a10_rise when v(xtrim.a10)=$&half rise=1 td=$&a4_rise
  meas tran out_rise when v(trim_out)=$&half rise=1 td=$&a10_rise
  meas tran in_fall when v(trim_in)=$&half fall=1 td=$&in_rise
  meas tran a4_fall when v(xtrim.a4)=$&half fall=1 td=$&in_fall
  meas tran a10_fall when v(xtrim.a10)=$&half fall=1 td=$&a4_fall
  meas tran out_fall when v(trim_out)=$&half fall=1 td=$&a10_fall
  meas tran ckp_rise when v(ckp)=$&half rise=1 td=$&out_rise
  meas tran ckn_rise when v(ckn)=$&half rise=1 td=$&out_fall
  if in_rise <= 0 | a4_rise <= 0 | a10_rise <= 0 | out_rise <= 0 | in_fall <= 0 | a4_fall <= 0 | a10_fall <= 0 | out_fall <= 0
    let const.failures = const.failures + 1
  end
  if ckp_rise <= 0 | ckn_rise <= 0
    let const.failures = const.failures + 1
  end
  let rise = out_rise - in_rise
  let fall = out_fall - in_fall
  let spacing = ckn_rise - ckp_rise
  let const.rise_ps[const.i] = rise*1e12
  let const.fall_ps[const.i] = fall*1e12
  let const.spacing_ps[const.i] = spacing*1e12
  let const.code_list[const.i] = $c
  let rise_ps_now = rise*1e12
  let fall_ps_now = fall*1e12
  let spacing_ps_now = spacing*1e12
  let in_high_ps_now = (in_fall - in_rise)*1e12
  echo "code $c rise_ps $&rise_ps_now fall_ps $&fall_ps_now spacing_ps $&spacing_ps_now in_high_ps $&in_high_ps_now"
  let const.i = const.i + 1
end
setplot const

* STEPS AND RANGE
* Neighbouring codes give the largest step. The wide gaps only check that the delay grows.
let max_step_rise_ps = 0
let max_step_fall_ps = 0
let monotonic = 1
let j = 1
while j < count
  let span = code_list[j] - code_list[j-1]
  let step_rise = (rise_ps[j] - rise_ps[j-1])/span
  let step_fall = (fall_ps[j] - fall_ps[j-1])/span
  if step_rise <= 0 | step_fall <= 0
    let monotonic = 0
  end
  if span = 1 & step_rise > max_step_rise_ps
    let max_step_rise_ps = step_rise
  end
  if span = 1 & step_fall > max_step_fall_ps
    let max_step_fall_ps = step_fall
  end
  let j = j + 1
end
let max_step_ps = max_step_rise_ps
if max_step_fall_ps > max_step_ps
  let max_step_ps = max_step_fall_ps
end
let spacing_min_ps = vecmin(spacing_ps)
let spacing_max_ps = vecmax(spacing_ps)
let range_rise_ps = rise_ps[count-1] - rise_ps[0]
let range_fall_ps = fall_ps[count-1] - fall_ps[0]
let range_ps = range_rise_ps
if range_fall_ps < range_ps
  let range_ps = range_fall_ps
end
if failures > 0
  let monotonic = 0
  let max_step_ps = 1000
  let range_ps = 0
  let spacing_min_ps = 0
  let spacing_max_ps = 1000
end
print failures monotonic max_step_rise_ps max_step_fall_ps max_step_ps range_rise_ps range_fall_ps range_ps spacing_min_ps spacing_max_ps

* MIDDLE CODE, CLOCK QUALITY AND ENERGY
* The energy window is one period of c1, so the dividers add whole cycles.
alterparam code=40
reset
tran 1p 2.2n 0 1p uic
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let ckp_rise = -1
let ckn_fall = -1
let ckp_fall = -1
let cross = -1
let c4m_edge = -1
let c4s_edge = -1
let c4s_rise = -1
let c2_edge = -1
let c2_rise = -1
let c1_edge = -1
let first_c4m_rise = -1
let first_c4s_rise = -1
let first_fall = -1
let trim_charge = 1
let code_charge = 1
let buf_charge = 1
let div_charge = 1
let spine_charge = 1
meas tran ckp_rise when v(ckp)=$&half rise=10
meas tran ckp_fall when v(ckp)=$&half fall=10
* The spine ahead of the trim shifts the first edges, so the ckn fall is taken near the ckp rise
* and not by its count.
let cross_start = ckp_rise - 30e-12
meas tran ckn_fall when v(ckn)=$&half fall=1 td=$&cross_start
meas tran cross when v(ckp)=v(ckn) td=$&cross_start cross=1
let cross_level = v(ckp)[0]
meas tran cross_level find v(ckp) at=$&cross
meas tran c4m_edge when v(c4m)=$&half cross=1 td=$&ckp_fall
meas tran c4s_edge when v(c4s)=$&half cross=1 td=$&ckp_rise
meas tran c4s_rise when v(c4s)=$&half rise=4
meas tran c2_edge when v(c2)=$&half cross=1 td=$&c4s_rise
meas tran c2_rise when v(c2)=$&half rise=2
meas tran c1_edge when v(c1)=$&half cross=1 td=$&c2_rise
meas tran first_c4m_rise when v(c4m)=$&half rise=1
meas tran first_c4s_rise when v(c4s)=$&half rise=1
let fall_search = first_c4m_rise - 100e-12
meas tran first_fall when v(ckp)=$&half fall=1 td=$&fall_search
meas tran trim_charge integ i(vtrim) from=1.0n to=2.0n
meas tran code_charge integ i(vcode) from=1.0n to=2.0n
meas tran buf_charge integ i(vbuf) from=1.0n to=2.0n
meas tran div_charge integ i(vdiv) from=1.0n to=2.0n
meas tran spine_charge integ i(vspine) from=1.0n to=2.0n
let clock_failures = 0
if ckp_rise < 0 | ckn_fall < 0 | ckp_fall < 0 | cross < 0 | c4m_edge < 0 | c4s_edge < 0
  let clock_failures = clock_failures + 1
end
if c4s_rise < 0 | c2_edge < 0 | c2_rise < 0 | c1_edge < 0 | first_c4m_rise < 0 | first_c4s_rise < 0 | first_fall < 0
  let clock_failures = clock_failures + 1
end
* The trim controls return about as much charge as they take, so code_charge may have either sign.
if trim_charge > 0.5 | code_charge > 0.5 | buf_charge > 0.5 | div_charge > 0.5 | spine_charge > 0.5
  let clock_failures = clock_failures + 1
end
let skew_ps = (ckn_fall - ckp_rise)*1e12
let cross_fraction = cross_level/supply
let c4m_after_ckp_fall_ps = (c4m_edge - ckp_fall)*1e12
let c4s_after_ckp_rise_ps = (c4s_edge - ckp_rise)*1e12
let c2_after_c4s_rise_ps = (c2_edge - c4s_rise)*1e12
let c1_after_c2_rise_ps = (c1_edge - c2_rise)*1e12
let first_c4m_rise_ns = first_c4m_rise*1e9
let first_c4s_rise_ns = first_c4s_rise*1e9
let first_c4m_after_ckp_fall_ps = (first_c4m_rise - first_fall)*1e12
print clock_failures skew_ps cross_fraction c4m_after_ckp_fall_ps c4s_after_ckp_rise_ps c2_after_c4s_rise_ps c1_after_c2_rise_ps first_c4m_rise_ns first_c4s_rise_ns first_c4m_after_ckp_fall_ps

* One nanosecond carries 16 bits at 16 Gb/s. The spine serves 16 bits and counts at one sixteenth.
let spine_pj_per_bit = -spine_charge*supply/16/16*1e12
let trim_pj_per_bit = -(trim_charge + code_charge)*supply/16*1e12
let buf_pj_per_bit = -buf_charge*supply/16*1e12
let div_pj_per_bit = -div_charge*supply/16*1e12
let clock_path_pj_per_bit = trim_pj_per_bit + buf_pj_per_bit + div_pj_per_bit
print spine_pj_per_bit trim_pj_per_bit buf_pj_per_bit div_pj_per_bit clock_path_pj_per_bit
.endc

.end
