* slicer and reference ladder bench

.include ../circuits/slicer.sp
.include ../circuits/ref_ladder.sp

.param code=32 period=125p edge=15p
.param vref_bench=0.2
.param swing_small=2m swing_middle=20m swing_large=200m
.param first_edge=2.15n warm_up=16 clock_on=1
.csparam first_edge_time={first_edge}

* BENCH INVERTER
.subckt bench_inverter a y vdd vss fin_n=3 fin_p=3
Nn y a vss vss nmos_rvt l=20n nfin={fin_n} asej={fin_n*7.29e-16} adej={fin_n*7.29e-16} psej={fin_n*5.4e-8} pdej={fin_n*5.4e-8} $ sized by each instance
Np y a vdd vdd pmos_rvt l=20n nfin={fin_p} asej={fin_p*7.29e-16} adej={fin_p*7.29e-16} psej={fin_p*5.4e-8} pdej={fin_p*5.4e-8} $ sized by each instance
.ends bench_inverter

* SUPPLIES
Vdd vdd 0 {vdd}
Vslicer vdd_slicer 0 {vdd}

* CLOCKS
* The clock runs for warm_up periods before the first checked decision, so the reference
* has reached its level under kickback. ckp crosses half supply near first_edge.
Vclock clock_source 0 pulse(0 {vdd*clock_on} {first_edge-warm_up*period-edge/2-8p} {edge} {edge} {period/2-edge} {period})
Xclock_1 clock_source clock_inverted vdd 0 bench_inverter fin_n=3 fin_p=4 $ drives the final stage
Xclock_p clock_inverted ckp vdd 0 bench_inverter fin_n=6 fin_p=8 $ 11 ps edges at tt, 16 ps at ss
Xclock_n clock_source ckn vdd 0 bench_inverter fin_n=6 fin_p=8 $ same as ckp
Cw_ckp ckp 0 {3f*cap_scale*wire_scale}
Cw_ckn ckn 0 {3f*cap_scale*wire_scale}

* REFERENCE
* Each source gives the complement of a code bit, which a bench inverter restores.
Vbit0 bit0_source 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
Vbit1 bit1_source 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vbit2 bit2_source 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vbit3 bit3_source 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Vbit4 bit4_source 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
Vbit5 bit5_source 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
Xbit0 bit0_source bit0 vdd 0 bench_inverter fin_n=1 fin_p=1
Xbit1 bit1_source bit1 vdd 0 bench_inverter fin_n=1 fin_p=1
Xbit2 bit2_source bit2 vdd 0 bench_inverter fin_n=1 fin_p=1
Xbit3 bit3_source bit3 vdd 0 bench_inverter fin_n=1 fin_p=1
Xbit4 bit4_source bit4 vdd 0 bench_inverter fin_n=1 fin_p=1
Xbit5 bit5_source bit5 vdd 0 bench_inverter fin_n=1 fin_p=1
Xladder bit0 bit1 bit2 bit3 bit4 bit5 bit0 bit1 bit2 bit3 bit4 bit5 ref_a ref_b vdd 0 ref_ladder
Cw_ref_a ref_a 0 {2f*cap_scale*wire_scale}
Cw_ref_b ref_b 0 {2f*cap_scale*wire_scale}

* RECEIVE NODE
* Input levels are taken about the reference found by the operating point. Each level
* is held from the falling edge of ckp to the next one, so it changes when slicer B samples.
.param low_large={vref_bench-swing_large} high_large={vref_bench+swing_large}
.param low_small={vref_bench-swing_small} high_small={vref_bench+swing_small}
.param low_middle={vref_bench-swing_middle} high_middle={vref_bench+swing_middle}
.param t1={first_edge+period/2} t2={first_edge+3*period/2} t3={first_edge+5*period/2}
.param t4={first_edge+7*period/2} t5={first_edge+9*period/2} t6={first_edge+11*period/2}
.param t7={first_edge+13*period/2} t8={first_edge+15*period/2} t9={first_edge+17*period/2}
.param t10={first_edge+19*period/2}
.param rise=10p
Vdata data_source 0 pwl(0 {low_large}
+ {t1} {low_large} {t1+rise} {high_large}
+ {t2} {high_large} {t2+rise} {low_large}
+ {t3} {low_large} {t3+rise} {high_small}
+ {t4} {high_small} {t4+rise} {low_small}
+ {t5} {low_small} {t5+rise} {high_large}
+ {t6} {high_large} {t6+rise} {low_small}
+ {t7} {low_small} {t7+rise} {high_small}
+ {t8} {high_small} {t8+rise} {low_large}
+ {t9} {low_large} {t9+rise} {high_middle}
+ {t10} {high_middle} {t10+rise} {low_middle})
Rsource data_source rx {50*res_scale}
Cpad rx 0 {120f*cap_scale}
Cw_rx rx 0 {3f*cap_scale*wire_scale}
Vmeter rx rx_a 0

* SLICERS
Xslicer_a ckp rx_a ref_a q_a qb_a vdd_slicer 0 slicer
Vmeter_b rx rx_b 0
Xslicer_b ckn rx_b ref_b q_b qb_b vdd 0 slicer

* DESERIALISER INPUT LOADS
Xload_q_a q_a load_q_a vdd 0 bench_inverter fin_n=1 fin_p=1 $ two fins of latch input
Xload_qb_a qb_a load_qb_a vdd 0 bench_inverter fin_n=1 fin_p=1
Xload_q_b q_b load_q_b vdd 0 bench_inverter fin_n=1 fin_p=1
Xload_qb_b qb_b load_qb_b vdd 0 bench_inverter fin_n=1 fin_p=1
Cload_q_a q_a 0 {1f*cap_scale}
Cload_qb_a qb_a 0 {1f*cap_scale}
Cload_q_b q_b 0 {1f*cap_scale}
Cload_qb_b qb_b 0 {1f*cap_scale}

.control
set noaskquit
let failed = 0

* OPERATING POINT AND TAPS
op
let vref_found = v(ref_a)
let tap1 = v(xladder.tap1)
let tap32 = v(xladder.tap32)
let tap63 = v(xladder.tap63)
let ladder_current = @r.xladder.rtop[i]
let top_fraction = tap63 / v(vdd)
let value = tap1 * 1e3
set tap1_text = "$&value"
let value = tap32 * 1e3
set tap32_text = "$&value"
let value = tap63 * 1e3
set tap63_text = "$&value"
let value = vref_found * 1e3
set ref_code_text = "$&value"
let value = ladder_current * 1e6
set ladder_current_text = "$&value"
let value = top_fraction
set top_fraction_text = "$&value"
let band = vref_found - 1m
set band_text = "$&band"
set vref_text = "$&vref_found"
alterparam vref_bench = $vref_text
reset

* DECISIONS
tran 0.5p 3.8n 0 0.5p
let half = v(vdd)[0] / 2
let period_value = 125p
let expected = vector(11) - 2 * floor(vector(11) / 2)
let edge_time = vector(11) * 0 - 1
let ref_sampled_values = vector(11) * 0
let delay = vector(11) * 0 - 1
let correct = vector(11) * 0
let k = 0
while k < 11
  let from_time = first_edge_time + (k - 0.5) * period_value
  let to_time = from_time + period_value
  let found = -1
  meas tran found when v(ckp)=$&half rise=1 from=$&from_time to=$&to_time
  if found < 0
    let failed = 1
  else
    let edge_time[k] = found
    let ref_sampled = -1
    meas tran ref_sampled find v(ref_a) at=$&found
    if ref_sampled < 0
      let failed = 1
    else
      let ref_sampled_values[k] = ref_sampled
    end
    let late_time = found + 115p
    let q_late = -10
    meas tran q_late find v(q_a) at=$&late_time
    if q_late < -5
      let failed = 1
    else
      if (q_late > half) = expected[k]
        let correct[k] = 1
      end
    end
    if k > 0
      let until_time = found + period_value - 5p
      let q_time = -1
      meas tran q_time when v(q_a)=$&half cross=1 from=$&found to=$&until_time
      if q_time > 0
        let delay[k] = q_time - found
      end
    end
  end
  let k = k + 1
end

let k = 0
while k < 11
  let shown_correct = correct[k]
  let shown_delay = delay[k] * 1e12
  let shown_reference = ref_sampled_values[k] * 1e3
  echo "decision $&k correct $&shown_correct delay $&shown_delay ps reference $&shown_reference mV"
  let k = k + 1
end

* The steps of 200 mV are decisions 1, 2 and 8, those of 2 mV are 3, 4, 6 and 7,
* and those of 20 mV are 9 and 10.
let plus_large = correct[1]
let minus_large = correct[2] * correct[8]
let plus_small = correct[3] * correct[7]
let minus_small = correct[4] * correct[6]
let slicer_ok = plus_large * minus_large * plus_small * minus_small * correct[9] * correct[10] * (1 - failed)
let delay_large = vecmax(delay[1,2])
if delay[8] > delay_large
  let delay_large = delay[8]
end
let delay_small = vecmax(delay[3,4])
if delay[6] > delay_small
  let delay_small = delay[6]
end
if delay[7] > delay_small
  let delay_small = delay[7]
end
let small_missing = (delay[3] lt 0) + (delay[4] lt 0) + (delay[6] lt 0) + (delay[7] lt 0)
let middle_missing = (delay[9] lt 0) + (delay[10] lt 0)
let delay_middle = vecmax(delay[9,10])
let large_missing = (delay[1] lt 0) + (delay[2] lt 0) + (delay[8] lt 0)

* INPUT CHARGE AND KICKBACK
* The 400 mV step falls in the reset phase of slicer A and at the start of the evaluation
* of slicer B, so the larger of the two charges is kept.
let window_start = edge_time[1] - 20p
let window_end = edge_time[2] - 20p
let charge_in = 0
let step_start = -1
let step_end = -1
meas tran charge_in integ i(vmeter) from=$&window_start to=$&window_end
meas tran step_start find v(rx_a) at=$&window_start
meas tran step_end find v(rx_a) at=$&window_end
let window_start = edge_time[1] + 20p
let window_end = edge_time[2] + 20p
let charge_b = 0
let step_start_b = -1
let step_end_b = -1
meas tran charge_b integ i(vmeter_b) from=$&window_start to=$&window_end
meas tran step_start_b find v(rx_b) at=$&window_start
meas tran step_end_b find v(rx_b) at=$&window_end
let ripple_start = edge_time[1]
let ripple_end = edge_time[8] + 100p
let ref_max = -1
let ref_min = 1
meas tran ref_max max v(ref_a) from=$&ripple_start to=$&ripple_end
meas tran ref_min min v(ref_a) from=$&ripple_start to=$&ripple_end
let energy_start = edge_time[1] - 20p
let energy_end = edge_time[8] - 20p
let supply_charge = 1
meas tran supply_charge integ i(vslicer) from=$&energy_start to=$&energy_end
let energy = -supply_charge * v(vdd)[0] / 7

* FIGURES OF THE DECISION RUN
set slicer_ok_text = "$&slicer_ok"
set decision_plus_200mv_text = "$&plus_large"
set decision_minus_200mv_text = "$&minus_large"
set decision_plus_2mv_text = "$&plus_small"
set decision_minus_2mv_text = "$&minus_small"
if small_missing > 0
  set ck_to_q_2mv_ps_text = "nan"
else
  let value = delay_small * 1e12
  set ck_to_q_2mv_ps_text = "$&value"
end
if middle_missing > 0
  set ck_to_q_20mv_ps_text = "nan"
else
  let value = delay_middle * 1e12
  set ck_to_q_20mv_ps_text = "$&value"
end
if large_missing > 0
  set ck_to_q_200mv_ps_text = "nan"
else
  let value = delay_large * 1e12
  set ck_to_q_200mv_ps_text = "$&value"
end
if (ref_max < 0) | (ref_min > 0.9) | (failed > 0)
  set kickback_ref_mv_text = "nan"
else
  let value = (ref_max - ref_min) * 1e3
  set kickback_ref_mv_text = "$&value"
end
if failed > 0
  set ref_error_mv_text = "nan"
  set ref_shift_mv_text = "nan"
else
  let sampled = ref_sampled_values[1,10]
  let sampled_mean = mean(sampled)
  let value = vecmax(abs(sampled - sampled_mean)) * 1e3
  set ref_error_mv_text = "$&value"
  let value = (sampled_mean - $vref_text) * 1e3
  set ref_shift_mv_text = "$&value"
end
* The low input level lies below ground wherever the reference is under 200 mV (ff), so only the
* starting value of -1 marks a failed measure.
if (charge_in = 0) | (charge_b = 0) | (step_start = -1) | (step_end = -1) | (step_start_b = -1) | (step_end_b = -1) | (failed > 0)
  set input_cap_ff_text = "nan"
else
  let input_cap = charge_in / (step_end - step_start)
  let input_cap_b = charge_b / (step_end_b - step_start_b)
  if input_cap_b > input_cap
    let input_cap = input_cap_b
  end
  let value = input_cap * 1e15
  set input_cap_ff_text = "$&value"
end
if (supply_charge > 0) | (failed > 0)
  set energy_per_decision_fj_text = "nan"
else
  let value = energy * 1e15
  set energy_per_decision_fj_text = "$&value"
end

* START-UP
alterparam clock_on = 0
reset
tran 5p 30n 0 5p uic
let settle_a = -1
meas tran settle_a when v(ref_a)=$band_text cross=last
if settle_a < 0
  set settle_text = "nan"
else
  let value = settle_a * 1e9
  set settle_text = "$&value"
end

* RESULTS
echo "slicer_ok = $slicer_ok_text"
echo "decision_plus_200mv = $decision_plus_200mv_text"
echo "decision_minus_200mv = $decision_minus_200mv_text"
echo "decision_plus_2mv = $decision_plus_2mv_text"
echo "decision_minus_2mv = $decision_minus_2mv_text"
echo "ck_to_q_2mv_ps = $ck_to_q_2mv_ps_text"
echo "ck_to_q_20mv_ps = $ck_to_q_20mv_ps_text"
echo "ck_to_q_200mv_ps = $ck_to_q_200mv_ps_text"
echo "kickback_ref_mv = $kickback_ref_mv_text"
echo "ref_error_at_sample_mv = $ref_error_mv_text"
echo "ref_shift_mv = $ref_shift_mv_text"
echo "input_cap_ff = $input_cap_ff_text"
echo "energy_per_decision_fj = $energy_per_decision_fj_text"
echo "tap1_mv = $tap1_text"
echo "tap32_mv = $tap32_text"
echo "tap63_mv = $tap63_text"
echo "ref_code_mv = $ref_code_text"
echo "ladder_current_ua = $ladder_current_text"
echo "tap63_fraction_of_vdd = $top_fraction_text"
echo "ref_settle_ns = $settle_text"
quit
.endc

.end
