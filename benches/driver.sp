* driver_nn level bench
.include ../circuits/predriver.sp
.include ../circuits/driver_nn.sp
.include ../circuits/clock_rx.sp
.include channel_lines.sp

* TIMING
.param ui=62.5p ones_run=2n
.param rise_at=1n fall_at={rise_at+ones_run} prbs_at={fall_at+2n}
.param tstop={prbs_at+129*ui+0.4n}
.csparam ui={ui}
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam prbs_at={prbs_at}
.csparam tstop={tstop}
.csparam vdd={vdd}

* BENCH INVERTER
.subckt bench_inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*7.29e-16} adej={fins*7.29e-16} psej={fins*5.4e-8} pdej={fins*5.4e-8}
Nn y a vss vss nmos_lvt l=20n nfin={fins} asej={fins*7.29e-16} adej={fins*7.29e-16} psej={fins*5.4e-8} pdej={fins*5.4e-8}
.ends bench_inv

* SUPPLIES
Vbench vdd_bench 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vclk vdd_clk_tx 0 {vdd}
Vcrx vdd_crx 0 {vdd}

* DATA PATTERN
* One step up, one step down, then the first 128 bits of PRBS9 (x^9 + x^5 + 1, seed all ones).
Vstep data_step 0 pwl(0 0 {rise_at} 0 {rise_at+10p} {vdd} {fall_at} {vdd} {fall_at+10p} 0)
Vprbs data data_step td={prbs_at} pwl(
+ 0 0 10p {vdd} 562.5p {vdd} 572.5p 0 875p 0 885p {vdd} 1125p {vdd} 1135p 0 1187.5p 0 1197.5p {vdd}
+ 1500p {vdd} 1510p 0 1687.5p 0 1697.5p {vdd} 1750p {vdd} 1760p 0 1812.5p 0 1822.5p {vdd} 2000p {vdd}
+ 2010p 0 2125p 0 2135p {vdd} 2250p {vdd} 2260p 0 2375p 0 2385p {vdd} 2437.5p {vdd} 2447.5p 0 2750p 0
+ 2760p {vdd} 2812.5p {vdd} 2822.5p 0 2937.5p 0 2947.5p {vdd} 3000p {vdd} 3010p 0 3062.5p 0
+ 3072.5p {vdd} 3125p {vdd} 3135p 0 3250p 0 3260p {vdd} 3437.5p {vdd} 3447.5p 0 3500p 0 3510p {vdd}
+ 3625p {vdd} 3635p 0 3687.5p 0 3697.5p {vdd} 3750p {vdd} 3760p 0 3937.5p 0 3947.5p {vdd}
+ 4187.5p {vdd} 4197.5p 0 4312.5p 0 4322.5p {vdd} 4625p {vdd} 4635p 0 4750p 0 4760p {vdd} 4875p {vdd}
+ 4885p 0 4937.5p 0 4947.5p {vdd} 5062.5p {vdd} 5072.5p 0 5250p 0 5260p {vdd} 5312.5p {vdd} 5322.5p 0
+ 5375p 0 5385p {vdd} 5437.5p {vdd} 5447.5p 0 5500p 0 5510p {vdd} 5562.5p {vdd} 5572.5p 0 5687.5p 0
+ 5697.5p {vdd} 5750p {vdd} 5760p 0 5937.5p 0 5947.5p {vdd} 6125p {vdd} 6135p 0 6312.5p 0
+ 6322.5p {vdd} 6437.5p {vdd} 6447.5p 0 6500p 0 6510p {vdd} 6625p {vdd} 6635p 0 6687.5p 0
+ 6697.5p {vdd} 6750p {vdd} 6760p 0 6812.5p 0 6822.5p {vdd} 6875p {vdd} 6885p 0 6937.5p 0
+ 6947.5p {vdd} 7125p {vdd} 7135p 0 7312.5p 0 7322.5p {vdd} 7375p {vdd} 7385p 0 7500p 0 7510p {vdd}
+ 7625p {vdd} 7635p 0 7812.5p 0 7822.5p {vdd} 7875p {vdd} 7885p 0
+ )

* DATA LANE
* The second bench inverter stands in for the mux4to1 output stage.
Xsource_1 data data_b vdd_bench 0 bench_inv fins=2
Xsource_2 data_b data_in vdd_bench 0 bench_inv fins=3
Xpredriver data_in up dn vdd_pre 0 predriver
Xdriver up dn pad vdd_drv 0 driver_nn
Cpad pad 0 {120f*cap_scale}
Cw_pad pad 0 {5f*cap_scale*wire_scale}
Xline pad far line2mm
Cfar far 0 {120f*cap_scale}
Cw_far far 0 {3f*cap_scale*wire_scale}
Nslicer_a 0 far vdd_bench vdd_bench pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ input device of slicer A
Nslicer_b 0 far vdd_bench vdd_bench pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ input device of slicer B

* CLOCK LANE
Vck8 ck8 0 pulse(0 {vdd} 0 10p 10p {ui-10p} {2*ui})
Xclock_1 ck8 ck8_b vdd_bench 0 bench_inv fins=2
Xclock_2 ck8_b ck8_in vdd_bench 0 bench_inv fins=3
Xclock_predriver ck8_in ck_up ck_dn vdd_clk_tx 0 predriver
Xclock_driver ck_up ck_dn ck_pad vdd_clk_tx 0 driver_nn
Cck_pad ck_pad 0 {120f*cap_scale}
Cw_ck_pad ck_pad 0 {5f*cap_scale*wire_scale}
Xclock_line ck_pad ck_far line2mm
Cck_far ck_far 0 {120f*cap_scale}
Cw_ck_far ck_far 0 {3f*cap_scale*wire_scale}
Xclock_rx ck_far ck_out vdd_crx 0 clock_rx
Cw_ck_out ck_out 0 {3f*cap_scale*wire_scale}
Xtrim_input ck_out ck_trim vdd_bench 0 bench_inv fins=4 $ delay_trim input stage
Ctrim ck_trim 0 {1f*cap_scale}

.control
tran 0.2p $&tstop 0 1p
let failed = 0

* DATA LEVELS
meas tran low_level find v(far) at=$&prbs_at
meas tran high_level find v(far) at=$&fall_at
let swing = high_level - low_level
let mid = low_level + 0.5*swing
let level_20 = low_level + 0.2*swing
let level_80 = low_level + 0.8*swing
let t_mid = -1
meas tran t_mid when v(far)=$&mid rise=1 td=$&rise_at
if t_mid < rise_at
  let failed = failed + 1
end
let t_1ui = t_mid + ui
meas tran high_1ui find v(far) at=$&t_1ui

* DATA EDGES
let t_rise_20 = -1
let t_rise_80 = -1
let t_fall_80 = -1
let t_fall_20 = -1
meas tran t_rise_20 when v(far)=$&level_20 rise=1 td=$&rise_at
meas tran t_rise_80 when v(far)=$&level_80 rise=1 td=$&rise_at
meas tran t_fall_80 when v(far)=$&level_80 fall=1 td=$&fall_at
meas tran t_fall_20 when v(far)=$&level_20 fall=1 td=$&fall_at
if t_rise_20 < rise_at or t_rise_80 < rise_at or t_fall_80 < fall_at or t_fall_20 < fall_at
  let failed = failed + 1
end
let rise_ps = (t_rise_80 - t_rise_20)*1e12
let fall_ps = (t_fall_20 - t_fall_80)*1e12

* FALL AFTER A RUN OF ONES
* The 0.2 V crossing is timed from the start of the 0 at the source, once after the run of ones and once after the nine ones at the start of PRBS9.
let t_run_cross = -1
let t_nine_cross = -1
let nine_end = prbs_at + 9*ui
meas tran t_run_cross when v(far)=0.2 fall=1 td=$&fall_at
meas tran t_nine_cross when v(far)=0.2 fall=1 td=$&nine_end
if t_run_cross < fall_at or t_nine_cross < nine_end
  let failed = failed + 1
end
let run_cross_ps = (t_run_cross - fall_at)*1e12
let nine_cross_ps = (t_nine_cross - nine_end)*1e12
let run_extra_ps = run_cross_ps - nine_cross_ps

* ENERGY ON PRBS9
let e_from = prbs_at + 0.1n
let e_to = e_from + 128*ui
meas tran q_driver integ i(vdrv) from=$&e_from to=$&e_to
meas tran q_predriver integ i(vpre) from=$&e_from to=$&e_to
let driver_pj = -q_driver*vdd/128*1e12
let predriver_pj = -q_predriver*vdd/128*1e12

* CLOCK RECEIVER
* Duty cycle is averaged over eight periods, from 5 ns and near the end of the run.
let half = vdd/2
let windows = vector(2)
let windows[0] = 5n
let windows[1] = tstop - 1.2n
let duty = vector(2)
let k = 0
while k < 2
  let t0 = windows[k]
  let t_first = -1
  meas tran t_first when v(ck_out)=$&half rise=1 td=$&t0
  let high_sum = 0
  let n = 1
  while n <= 8
    let t_r = -1
    let t_f = -1
    meas tran t_r when v(ck_out)=$&half rise=$&n td=$&t0
    meas tran t_f when v(ck_out)=$&half fall=1 td=$&t_r
    if t_r < t0 or t_f < t_r
      let failed = failed + 1
    end
    let high_sum = high_sum + t_f - t_r
    let n = n + 1
  end
  let t_last = -1
  meas tran t_last when v(ck_out)=$&half rise=9 td=$&t0
  if t_first < t0 or t_last < t_first
    let failed = failed + 1
  end
  let duty[k] = 100*high_sum/(t_last - t_first)
  let k = k + 1
end
let t0 = windows[1]
let t_end = t0 + 8*2*ui
meas tran ck_far_max max v(ck_far) from=$&t0 to=$&t_end
meas tran ck_far_min min v(ck_far) from=$&t0 to=$&t_end
let ck_mid = 0.5*(ck_far_max + ck_far_min)
let t_in_r = -1
let t_out_r = -1
let t_in_f = -1
let t_out_f = -1
meas tran t_in_r when v(ck_far)=$&ck_mid rise=1 td=$&t0
meas tran t_out_r when v(ck_out)=$&half rise=1 td=$&t_in_r
meas tran t_in_f when v(ck_far)=$&ck_mid fall=1 td=$&t0
meas tran t_out_f when v(ck_out)=$&half fall=1 td=$&t_in_f
if t_in_r < t0 or t_out_r < t_in_r or t_in_f < t0 or t_out_f < t_in_f
  let failed = failed + 1
end
let clock_delay_ps = (t_out_r - t_in_r)*1e12
let clock_delay_fall_ps = (t_out_f - t_in_f)*1e12
meas tran q_clock_lane integ i(vclk) from=$&t0 to=$&t_end
meas tran q_clock_rx integ i(vcrx) from=$&t0 to=$&t_end
let clock_lane_pj_per_ui = -q_clock_lane*vdd/16*1e12
let clock_rx_pj_per_ui = -q_clock_rx*vdd/16*1e12

* REPORT
let high_settled_mv = high_level*1000
let high_1ui_mv = high_1ui*1000
let low_mv = low_level*1000
let clock_duty_5ns_pct = duty[0]
let clock_duty_pct = duty[1]
let ck_far_swing_mv = (ck_far_max - ck_far_min)*1000
let ck_far_low_mv = ck_far_min*1000
if failed > 0
  echo "measurement_failures = $&failed"
  quit 1
end
echo "high_settled_mv = $&high_settled_mv"
echo "high_1ui_mv = $&high_1ui_mv"
echo "low_mv = $&low_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "run_cross_ps = $&run_cross_ps"
echo "nine_cross_ps = $&nine_cross_ps"
echo "run_extra_ps = $&run_extra_ps"
echo "driver_pj_per_bit = $&driver_pj"
echo "predriver_pj_per_bit = $&predriver_pj"
echo "clock_duty_5ns_pct = $&clock_duty_5ns_pct"
echo "clock_duty_pct = $&clock_duty_pct"
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_delay_fall_ps = $&clock_delay_fall_ps"
echo "ck_far_swing_mv = $&ck_far_swing_mv"
echo "ck_far_low_mv = $&ck_far_low_mv"
echo "clock_lane_pj_per_ui = $&clock_lane_pj_per_ui"
echo "clock_rx_pj_per_ui = $&clock_rx_pj_per_ui"
.endc

.end
