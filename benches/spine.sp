* spine: clock_spine alone, with this bit's delay_trim at its far tap

* CORNER
* The corner's header or the sign-off tool supplies the models, .temp and the corner parameters.
.param supply_step=0

.include ../circuits/clock_spine.sp
.include ../circuits/delay_trim.sp

* SUPPLIES
* The spine has its own supply, so that its energy and its delay per millivolt can be read.
* The copy of the clock_rx output stage moves with it, as both sit on vdd_clk_rx.
Vbench vdd 0 {vdd}
Vcopy vdd_copy 0 {vdd+supply_step}
Vspine vdd_spine 0 {vdd+supply_step}
Vground vss 0 0

* CLOCK
* A copy of the clock_rx output stage, driven by sharp edges, feeds the spine.
Vclock clock_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
Nclock_p spine_in clock_source vdd_copy vdd_copy pmos_slvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.32e-06 pdej=4.32e-06 $ as the clock_rx output stage, five twelfths of its nmos
Nclock_n spine_in clock_source vss vss nmos_slvt l=20n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=1.037e-05 pdej=1.037e-05 $ as the clock_rx output stage
Cwire_spine_in spine_in vss {2f*cap_scale*wire_scale}
Xspine spine_in spine0 spine1 spine2 spine3 spine4 spine5 spine6 spine7 spine8 spine9 spine10 spine11 spine12 spine13 spine14 spine15 trim_in vdd_spine vss clock_spine

* THIS BIT'S TRIM AT CODE 40
* Each control is held through 2 kohm, about a kit buffer.
Rcode0 vdd t0 {2k*res_scale}
Rcode1 vdd t1 {2k*res_scale}
Rcode2 vdd t2 {2k*res_scale}
Rcode3 vdd t3 {2k*res_scale}
Rcode4 vdd t4 {2k*res_scale}
Rcode5 vdd t5 {2k*res_scale}
Rcode6 vdd t6 {2k*res_scale}
Rcode7 vdd t7 {2k*res_scale}
Rcode8 vdd t8 {2k*res_scale}
Rcode9 vdd t9 {2k*res_scale}
Rcode10 vdd t10 {2k*res_scale}
Rcode11 vdd t11 {2k*res_scale}
Rcode12 vdd t12 {2k*res_scale}
Rcode13 vdd t13 {2k*res_scale}
Rcode14 vdd t14 {2k*res_scale}
Rcode15 vdd t15 {2k*res_scale}
Rcode16 vdd t16 {2k*res_scale}
Rcode17 vdd t17 {2k*res_scale}
Rcode18 vdd t18 {2k*res_scale}
Rcode19 vdd t19 {2k*res_scale}
Rcode20 vdd t20 {2k*res_scale}
Rcode21 vdd t21 {2k*res_scale}
Rcode22 vdd t22 {2k*res_scale}
Rcode23 vdd t23 {2k*res_scale}
Rcode24 vdd t24 {2k*res_scale}
Rcode25 vdd t25 {2k*res_scale}
Rcode26 vdd t26 {2k*res_scale}
Rcode27 vdd t27 {2k*res_scale}
Rcode28 vdd t28 {2k*res_scale}
Rcode29 vdd t29 {2k*res_scale}
Rcode30 vdd t30 {2k*res_scale}
Rcode31 vdd t31 {2k*res_scale}
Rcode32 vdd t32 {2k*res_scale}
Rcode33 vdd t33 {2k*res_scale}
Rcode34 vdd t34 {2k*res_scale}
Rcode35 vdd t35 {2k*res_scale}
Rcode36 vdd t36 {2k*res_scale}
Rcode37 vdd t37 {2k*res_scale}
Rcode38 vdd t38 {2k*res_scale}
Rcode39 vdd t39 {2k*res_scale}
Rcode40 vss t40 {2k*res_scale}
Rcode41 vss t41 {2k*res_scale}
Rcode42 vss t42 {2k*res_scale}
Rcode43 vss t43 {2k*res_scale}
Rcode44 vss t44 {2k*res_scale}
Rcode45 vss t45 {2k*res_scale}
Rcode46 vss t46 {2k*res_scale}
Rcode47 vss t47 {2k*res_scale}
Rcode48 vss t48 {2k*res_scale}
Rcode49 vss t49 {2k*res_scale}
Rcode50 vss t50 {2k*res_scale}
Rcode51 vss t51 {2k*res_scale}
Rcode52 vss t52 {2k*res_scale}
Rcode53 vss t53 {2k*res_scale}
Rcode54 vss t54 {2k*res_scale}
Rcode55 vss t55 {2k*res_scale}
Rcode56 vss t56 {2k*res_scale}
Rcode57 vss t57 {2k*res_scale}
Rcode58 vss t58 {2k*res_scale}
Rcode59 vss t59 {2k*res_scale}
Rcode60 vss t60 {2k*res_scale}
Rcode61 vss t61 {2k*res_scale}
Rcode62 vss t62 {2k*res_scale}
Rcode63 vss t63 {2k*res_scale}
Rcode64 vss t64 {2k*res_scale}
Rcode65 vss t65 {2k*res_scale}
Rcode66 vss t66 {2k*res_scale}
Rcode67 vss t67 {2k*res_scale}
Rcode68 vss t68 {2k*res_scale}
Rcode69 vss t69 {2k*res_scale}
Rcode70 vss t70 {2k*res_scale}
Rcode71 vss t71 {2k*res_scale}
Rcode72 vss t72 {2k*res_scale}
Rcode73 vss t73 {2k*res_scale}
Rcode74 vss t74 {2k*res_scale}
Rcode75 vss t75 {2k*res_scale}
Rcode76 vss t76 {2k*res_scale}
Rcode77 vss t77 {2k*res_scale}
Rcode78 vss t78 {2k*res_scale}
Rcode79 vss t79 {2k*res_scale}
Xtrim trim_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 trim_out vdd vss delay_trim
Cwire_trim_out trim_out vss {0.15f*cap_scale*wire_scale}

* TRIM INPUTS OF THE OTHER SIXTEEN BITS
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

.options method=gear maxord=2

.control
let failures = 0
let drift_rise = vector(2)
let drift_fall = vector(2)
let k = 0

* CLOCK AT THE FAR TAP
* The clock settles within a nanosecond; every figure is taken on the eight periods after it.
tran 1p 2n 0 1p uic
let supply = v(vdd_spine)[length(v(vdd_spine))-1]
let half = supply/2
let half_in = v(vdd_copy)[length(v(vdd_copy))-1]/2
let low = 0.2*supply
let high = 0.8*supply
let in_rise = -1
let in_fall = -1
let tap_rise = -1
let tap_fall = -1
let tap_rise_low = -1
let tap_rise_high = -1
let tap_fall_high = -1
let tap_fall_low = -1
let tap_min_v = -1
let tap_max_v = -1
let spine_charge = 1
meas tran in_rise when v(spine_in)=$&half_in rise=1 td=1n
meas tran in_fall when v(spine_in)=$&half_in fall=1 td=$&in_rise
meas tran tap_rise when v(trim_in)=$&half rise=1 td=$&in_rise
meas tran tap_fall when v(trim_in)=$&half fall=1 td=$&in_fall
meas tran tap_rise_low when v(trim_in)=$&low rise=1 td=$&in_rise
meas tran tap_rise_high when v(trim_in)=$&high rise=1 td=$&in_rise
meas tran tap_fall_high when v(trim_in)=$&high fall=1 td=$&in_fall
meas tran tap_fall_low when v(trim_in)=$&low fall=1 td=$&in_fall
meas tran tap_min_v min v(trim_in) from=1n to=2n
meas tran tap_max_v max v(trim_in) from=1n to=2n
meas tran spine_charge integ i(vspine) from=1n to=2n
if in_rise < 0 | in_fall < 0 | tap_rise < 0 | tap_fall < 0 | tap_rise_low < 0 | tap_rise_high < 0
  let const.failures = const.failures + 1
end
if tap_fall_high < 0 | tap_fall_low < 0 | tap_min_v < -0.1 | tap_max_v < 0 | spine_charge > 0
  let const.failures = const.failures + 1
end
let rise_delay_ps = (tap_rise - in_rise)*1e12
let fall_delay_ps = (tap_fall - in_fall)*1e12
let high_time_change_ps = ((tap_fall - tap_rise) - (in_fall - in_rise))*1e12
let rise_time_ps = (tap_rise_high - tap_rise_low)*1e12
let fall_time_ps = (tap_fall_low - tap_fall_high)*1e12
let swing_fraction = (tap_max_v - tap_min_v)/supply
* The window holds eight periods of the 8 GHz clock.
let energy_fj_per_cycle = -spine_charge*supply/8*1e15
print const.failures rise_delay_ps fall_delay_ps high_time_change_ps rise_time_ps fall_time_ps swing_fraction energy_fj_per_cycle

* DRIFT
* The spine's supply moves 10 mV each way; the drift is half the difference.
foreach step -0.01 0.01
  alterparam supply_step=$step
  reset
  tran 1p 1.4n 0 1p uic
  let supply = v(vdd_spine)[length(v(vdd_spine))-1]
  let half = supply/2
  let half_in = v(vdd_copy)[length(v(vdd_copy))-1]/2
  let in_rise = -1
  let in_fall = -1
  let tap_rise = -1
  let tap_fall = -1
  meas tran in_rise when v(spine_in)=$&half_in rise=1 td=1n
  meas tran in_fall when v(spine_in)=$&half_in fall=1 td=$&in_rise
  meas tran tap_rise when v(trim_in)=$&half rise=1 td=$&in_rise
  meas tran tap_fall when v(trim_in)=$&half fall=1 td=$&in_fall
  if in_rise < 0 | in_fall < 0 | tap_rise < 0 | tap_fall < 0
    let const.failures = const.failures + 1
  end
  let const.drift_rise[const.k] = tap_rise - in_rise
  let const.drift_fall[const.k] = tap_fall - in_fall
  let const.k = const.k + 1
end
setplot const
let drift_rise_ps_per_10mv = (drift_rise[1] - drift_rise[0])/2*1e12
let drift_fall_ps_per_10mv = (drift_fall[1] - drift_fall[0])/2*1e12
print failures drift_rise_ps_per_10mv drift_fall_ps_per_10mv
.endc

.end
