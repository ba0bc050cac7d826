* deser: receive clock path, slicers and deserialisers with a known pattern

.include ../circuits/clock_buf.sp
.include ../circuits/clkdiv_rx.sp
.include ../circuits/slicer.sp
.include ../circuits/deser1to4.sp

.param amplitude=0.002
.param level_high={0.2+amplitude} level_low={0.2-amplitude}

.subckt bench_inverter in out vdd vss
Nbench_p out in vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives like the delay_trim output stage
Nbench_n out in vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives like the delay_trim output stage
.ends bench_inverter

.subckt bench_buffer in out vdd vss
Nfirst_p mid in vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ input of a small kit buffer, about 1 fF with the wire
Nfirst_n mid in vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ input of a small kit buffer
Nsecond_p out mid vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ output of a small kit buffer
Nsecond_n out mid vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ output of a small kit buffer
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends bench_buffer

* SUPPLY
Vsupply vdd 0 {vdd}

* CLOCK AND RESET
Vclock clock_source 0 pulse(0 {vdd} 50p 12p 12p 50.5p 125p)
Xclock_stage0 clock_source clock_mid vdd 0 bench_inverter
Xclock_stage1 clock_mid trimmed vdd 0 bench_inverter
Vreset reset_source 0 pwl(0 0 330p 0 342p {vdd})
Xreset_stage reset_source rst vdd 0 bench_inverter

* CLOCK PATH
Xbuf trimmed ckp ckn vdd 0 clock_buf
Cwire_ckp ckp 0 {3f*cap_scale*wire_scale}
Cwire_ckn ckn 0 {3f*cap_scale*wire_scale}
Xdiv ckp ckn rst c4m c4mb c4s c4sb c2 c2b c1 c1b vdd 0 clkdiv_rx
Cwire_c4m c4m 0 {2f*cap_scale*wire_scale}
Cwire_c4mb c4mb 0 {2f*cap_scale*wire_scale}
Cwire_c4s c4s 0 {2f*cap_scale*wire_scale}
Cwire_c4sb c4sb 0 {2f*cap_scale*wire_scale}
Cwire_c2 c2 0 {2f*cap_scale*wire_scale}
Cwire_c2b c2b 0 {2f*cap_scale*wire_scale}
Cwire_c1 c1 0 {2f*cap_scale*wire_scale}
Cwire_c1b c1b 0 {2f*cap_scale*wire_scale}
Xlogic_c2 c2 logic_c2 vdd 0 bench_buffer
Xlogic_c1 c1 logic_c1 vdd 0 bench_buffer

* SERIAL PATTERN
* The first 80 bits of PRBS7, one UI each from 60 ps, so the clock edges through clock_buf
* fall 20 to 30 ps into a bit at every corner.
Vpattern pattern 0 pwl(0 {level_high}
+ 118.50p {level_high} 126.50p {level_low} 493.50p {level_low} 501.50p {level_high} 556.00p {level_high} 564.00p {level_low}
+ 868.50p {level_low} 876.50p {level_high} 993.50p {level_high} 1001.50p {level_low} 1243.50p {level_low} 1251.50p {level_high}
+ 1306.00p {level_high} 1314.00p {level_low} 1368.50p {level_low} 1376.50p {level_high} 1431.00p {level_high} 1439.00p {level_low}
+ 1618.50p {level_low} 1626.50p {level_high} 1868.50p {level_high} 1876.50p {level_low} 1993.50p {level_low} 2001.50p {level_high}
+ 2056.00p {level_high} 2064.00p {level_low} 2243.50p {level_low} 2251.50p {level_high} 2306.00p {level_high} 2314.00p {level_low}
+ 2368.50p {level_low} 2376.50p {level_high} 2493.50p {level_high} 2501.50p {level_low} 2618.50p {level_low} 2626.50p {level_high}
+ 2806.00p {level_high} 2814.00p {level_low} 2868.50p {level_low} 2876.50p {level_high} 2931.00p {level_high} 2939.00p {level_low}
+ 2993.50p {level_low} 3001.50p {level_high} 3056.00p {level_high} 3064.00p {level_low} 3181.00p {level_low} 3189.00p {level_high}
+ 3493.50p {level_high} 3501.50p {level_low} 3556.00p {level_low} 3564.00p {level_high} 3618.50p {level_high} 3626.50p {level_low}
+ 3868.50p {level_low} 3876.50p {level_high} 4056.00p {level_high} 4064.00p {level_low} 4243.50p {level_low} 4251.50p {level_high}
+ 4306.00p {level_high} 4314.00p {level_low} 4431.00p {level_low} 4439.00p {level_high} 4493.50p {level_high} 4501.50p {level_low}
+ 4618.50p {level_low} 4626.50p {level_high} 4743.50p {level_high} 4751.50p {level_low} 4806.00p {level_low} 4814.00p {level_high}
+ 4931.00p {level_high} 4939.00p {level_low} 4993.50p {level_low} 5001.50p {level_high})
* The input carries the receive pad as in the slice. Without it the slicers' kickback into a 3 fF node
* through the source resistance flipped 2 mV decisions at ff with res_scale 1.2.
Rpattern pattern inp {50*res_scale}
Cpattern inp 0 {3f*cap_scale*wire_scale}
Cpad inp 0 {120f*cap_scale}
Vref ref_source 0 0.2
Rref ref_source ref {2k*res_scale}
Cref ref 0 {200f*cap_scale}

* SLICERS AND DESERIALISERS
Xslicer_a ckp inp ref qa qa_bar vdd 0 slicer
Xslicer_b ckn inp ref qb qb_bar vdd 0 slicer
Cwire_qa qa 0 {2f*cap_scale*wire_scale}
Cwire_qb qb 0 {2f*cap_scale*wire_scale}
Xdeser_a qa c4m c4mb c2 c2b rx_d0 rx_d2 rx_d4 rx_d6 vdd 0 deser1to4
Xdeser_b qb c4s c4sb c2 c2b rx_d1 rx_d3 rx_d5 rx_d7 vdd 0 deser1to4
Cwire_rx_d0 rx_d0 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d0 rx_d0 logic_rx_d0 vdd 0 bench_buffer
Cwire_rx_d1 rx_d1 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d1 rx_d1 logic_rx_d1 vdd 0 bench_buffer
Cwire_rx_d2 rx_d2 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d2 rx_d2 logic_rx_d2 vdd 0 bench_buffer
Cwire_rx_d3 rx_d3 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d3 rx_d3 logic_rx_d3 vdd 0 bench_buffer
Cwire_rx_d4 rx_d4 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d4 rx_d4 logic_rx_d4 vdd 0 bench_buffer
Cwire_rx_d5 rx_d5 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d5 rx_d5 logic_rx_d5 vdd 0 bench_buffer
Cwire_rx_d6 rx_d6 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d6 rx_d6 logic_rx_d6 vdd 0 bench_buffer
Cwire_rx_d7 rx_d7 0 {2f*cap_scale*wire_scale}
Xlogic_rx_d7 rx_d7 logic_rx_d7 vdd 0 bench_buffer

.control
set num_threads=1
let pattern_bits = vector(80)*0
let pattern_bits[0] = 1
let pattern_bits[7] = 1
let pattern_bits[13] = 1
let pattern_bits[14] = 1
let pattern_bits[19] = 1
let pattern_bits[21] = 1
let pattern_bits[25] = 1
let pattern_bits[26] = 1
let pattern_bits[27] = 1
let pattern_bits[28] = 1
let pattern_bits[31] = 1
let pattern_bits[35] = 1
let pattern_bits[37] = 1
let pattern_bits[38] = 1
let pattern_bits[41] = 1
let pattern_bits[42] = 1
let pattern_bits[43] = 1
let pattern_bits[45] = 1
let pattern_bits[47] = 1
let pattern_bits[50] = 1
let pattern_bits[51] = 1
let pattern_bits[52] = 1
let pattern_bits[53] = 1
let pattern_bits[54] = 1
let pattern_bits[56] = 1
let pattern_bits[61] = 1
let pattern_bits[62] = 1
let pattern_bits[63] = 1
let pattern_bits[67] = 1
let pattern_bits[70] = 1
let pattern_bits[73] = 1
let pattern_bits[74] = 1
let pattern_bits[76] = 1
let pattern_bits[77] = 1
let pattern_bits[79] = 1
let period = 125e-12

let amplitudes = vector(2)
let amplitudes[0] = 0.002
let amplitudes[1] = 0.2
let run = 0
let port_failures = 0
let rx_d_first = 1
let rx_d_last = -1
let rx_d_setup = 1
let rx_d_hold = 1
let c1_lag_min = 1
let c1_lag_max = -1
foreach level 2mv 200mv
  let amplitude_now = amplitudes[run]
  let run = run + 1
  alterparam amplitude=$&amplitude_now
  reset
  tran 1p 4940p 0 1p
  let supply = v(vdd)[length(v(vdd))-1]
  let half = supply/2
  let failures = 0

  * WORDS
  * Each word is read 250 ps after a rising edge of c2. The first two edges fill the pipeline.
  let first_rise = -1
  meas tran first_rise when v(c2)=$&half rise=3
  if first_rise < 0
    let failures = failures + 1
  end
  let last_edge = 3 + floor((4.84e-9 - 250e-12 - first_rise)/500e-12)
  let words = 0
  let word_bits = vector(80)*0
  let edge = 3
  while edge <= last_edge
    let c2_rise = -1
    meas tran c2_rise when v(c2)=$&half rise=$&edge
    if c2_rise < 0
      let failures = failures + 1
    end
    let read_time = c2_rise + 250e-12
    let bit = 0
    while bit < 8
      let level_read = -10
      meas tran level_read find v(rx_d$&bit) at=$&read_time
      if level_read < -5
        let failures = failures + 1
      end
      if level_read > half
        let index = words*8 + bit
        let word_bits[index] = 1
      end
      let bit = bit + 1
    end
    let words = words + 1
    let edge = edge + 1
  end
  let bits_checked = words*8

  * DECISIONS
  * The order is checked against the slicers' own decisions, read 95 ps after each clock edge, so a
  * wrong decision at 2 mV shows up in slicer_errors and not as a wrong order.
  let clock_start = -1
  meas tran clock_start when v(ckp)=$&half rise=1 td=300p
  if clock_start < 0
    let failures = failures + 1
  end
  let decision_count = 2*floor((4.84e-9 - 95e-12 - 62.5e-12 - clock_start)/period)
  let decisions = vector(80)*0
  let slicer_errors = 0
  let m = 0
  while m < decision_count
    let decision_time = clock_start + m*period/2 + 95e-12
    let sample_time = clock_start + m*period/2
    let decision = -10
    if m - 2*floor(m/2) = 0
      meas tran decision find v(qa) at=$&decision_time
    else
      meas tran decision find v(qb) at=$&decision_time
    end
    if decision < -5
      let failures = failures + 1
    end
    if decision > half
      let decisions[m] = 1
    end
    let sent_index = floor((sample_time - 60e-12)/62.5e-12)
    if decisions[m] <> pattern_bits[sent_index]
      let slicer_errors = slicer_errors + 1
    end
    let m = m + 1
  end

  * ORDER
  * Every start in the decisions is tried, and the order holds when exactly one start fits all words.
  let fits = 0
  let found_start = -1
  let start = 0
  while start < decision_count - bits_checked + 1
    let errors = 0
    let k = 0
    while k < bits_checked
      let index = start + k
      if word_bits[k] <> decisions[index]
        let errors = errors + 1
      end
      let k = k + 1
    end
    if errors = 0
      let fits = fits + 1
      let found_start = start
    end
    let start = start + 1
  end
  let order_ok = 0
  if fits = 1 & failures = 0 & bits_checked >= 32
    let order_ok = 1
  end

  * TIMING AT DESERIALISER A
  * Data launch and capture are both taken from the preceding rising edge of ckp, and only
  * after 1 ns, when the divider runs.
  let first_edge = -1
  meas tran first_edge when v(ckp)=$&half rise=1 td=1n
  if first_edge < 0
    let failures = failures + 1
  end
  let launch_late = 0
  let launch_early = 1
  let capture_late = 0
  let capture_early = 1
  let launches = 0
  let captures = 0
  let last_crossing = -1
  meas tran last_crossing when v(qa)=$&half cross=LAST td=$&first_edge
  if last_crossing < 0
    let failures = failures + 1
  end
  let n = 1
  let crossing = 0
  while crossing < last_crossing - 1e-13
    let crossing = -1
    meas tran crossing when v(qa)=$&half cross=$&n td=$&first_edge
    if crossing < 0
      let failures = failures + 1
      break
    end
    let after = (crossing - first_edge) - period*floor((crossing - first_edge)/period)
    if after > launch_late
      let launch_late = after
    end
    if after < launch_early
      let launch_early = after
    end
    let launches = launches + 1
    let n = n + 1
  end
  let last_crossing = -1
  meas tran last_crossing when v(c4m)=$&half cross=LAST td=$&first_edge
  if last_crossing < 0
    let failures = failures + 1
  end
  let n = 1
  let crossing = 0
  while crossing < last_crossing - 1e-13
    let crossing = -1
    meas tran crossing when v(c4m)=$&half cross=$&n td=$&first_edge
    if crossing < 0
      let failures = failures + 1
      break
    end
    let after = (crossing - first_edge) - period*floor((crossing - first_edge)/period)
    if after > capture_late
      let capture_late = after
    end
    if after < capture_early
      let capture_early = after
    end
    let captures = captures + 1
    let n = n + 1
  end
  if launches < 4 | captures < 4
    let failures = failures + 1
  end
  let setup_a = (capture_early - launch_late)*1e12
  let hold_a = (period + launch_early - capture_late)*1e12

  * TIMING AT DESERIALISER B
  * Data launch and capture are both taken from the preceding rising edge of ckn, and only
  * after 1 ns, when the divider runs.
  let first_edge = -1
  meas tran first_edge when v(ckn)=$&half rise=1 td=1n
  if first_edge < 0
    let failures = failures + 1
  end
  let launch_late = 0
  let launch_early = 1
  let capture_late = 0
  let capture_early = 1
  let launches = 0
  let captures = 0
  let last_crossing = -1
  meas tran last_crossing when v(qb)=$&half cross=LAST td=$&first_edge
  if last_crossing < 0
    let failures = failures + 1
  end
  let n = 1
  let crossing = 0
  while crossing < last_crossing - 1e-13
    let crossing = -1
    meas tran crossing when v(qb)=$&half cross=$&n td=$&first_edge
    if crossing < 0
      let failures = failures + 1
      break
    end
    let after = (crossing - first_edge) - period*floor((crossing - first_edge)/period)
    if after > launch_late
      let launch_late = after
    end
    if after < launch_early
      let launch_early = after
    end
    let launches = launches + 1
    let n = n + 1
  end
  let last_crossing = -1
  meas tran last_crossing when v(c4s)=$&half cross=LAST td=$&first_edge
  if last_crossing < 0
    let failures = failures + 1
  end
  let n = 1
  let crossing = 0
  while crossing < last_crossing - 1e-13
    let crossing = -1
    meas tran crossing when v(c4s)=$&half cross=$&n td=$&first_edge
    if crossing < 0
      let failures = failures + 1
      break
    end
    let after = (crossing - first_edge) - period*floor((crossing - first_edge)/period)
    if after > capture_late
      let capture_late = after
    end
    if after < capture_early
      let capture_early = after
    end
    let captures = captures + 1
    let n = n + 1
  end
  if launches < 4 | captures < 4
    let failures = failures + 1
  end
  let setup_b = (capture_early - launch_late)*1e12
  let hold_b = (period + launch_early - capture_late)*1e12

  * EDGES OF C2
  let c2_rises = vector(20)
  let c2_falls = vector(20)
  let rise_count = 0
  let fall_count = 0
  let kind = 0
  foreach edge_kind rise fall
    let last_crossing = -1
    meas tran last_crossing when v(c2)=$&half $edge_kind=LAST td=1n
    if last_crossing < 0
      let port_failures = port_failures + 1
    end
    let n = 1
    let crossing = 0
    while crossing < last_crossing - 1e-13
      let crossing = -1
      meas tran crossing when v(c2)=$&half $edge_kind=$&n td=1n
      if crossing < 0
        let port_failures = port_failures + 1
        break
      end
      if kind = 0
        let c2_rises[rise_count] = crossing
        let rise_count = rise_count + 1
      else
        let c2_falls[fall_count] = crossing
        let fall_count = fall_count + 1
      end
      let n = n + 1
    end
    let kind = kind + 1
  end
  if rise_count < 4 | fall_count < 4
    let port_failures = port_failures + 1
  end

  * RX_D AGAINST C2
  * Only changes between the first and the last falling edge of c2 after 1 ns are timed, so each one
  * has a rising edge before it and a falling edge on either side.
  let window_start = c2_falls[0]
  let window_end = c2_falls[fall_count - 1]
  let bit = 0
  while bit < 8
    let changes = 0
    let last_crossing = -1
    meas tran last_crossing when v(rx_d$&bit)=$&half cross=LAST td=$&window_start
    if last_crossing < 0
      let port_failures = port_failures + 1
    end
    let n = 1
    let crossing = 0
    while crossing < last_crossing - 1e-13
      let crossing = -1
      meas tran crossing when v(rx_d$&bit)=$&half cross=$&n td=$&window_start
      if crossing < 0
        let port_failures = port_failures + 1
        break
      end
      if crossing < window_end
        let launch = -1
        let k = 0
        while k < rise_count
          if c2_rises[k] < crossing
            let launch = c2_rises[k]
          end
          let k = k + 1
        end
        let fall_before = -1
        let fall_after = -1
        let k = 0
        while k < fall_count
          if c2_falls[k] < crossing
            let fall_before = c2_falls[k]
          end
          if c2_falls[k] > crossing & fall_after < 0
            let fall_after = c2_falls[k]
          end
          let k = k + 1
        end
        if launch < 0 | fall_before < 0 | fall_after < 0
          let port_failures = port_failures + 1
        else
          let delay = crossing - launch
          if delay < rx_d_first
            let rx_d_first = delay
          end
          if delay > rx_d_last
            let rx_d_last = delay
          end
          if fall_after - crossing < rx_d_setup
            let rx_d_setup = fall_after - crossing
          end
          if crossing - fall_before < rx_d_hold
            let rx_d_hold = crossing - fall_before
          end
          let changes = changes + 1
        end
      end
      let n = n + 1
    end
    if changes < 2
      let port_failures = port_failures + 1
    end
    let bit = bit + 1
  end

  * C1 AGAINST C2
  * Each edge of c1 is timed from the nearest rising edge of c2, the one that causes it.
  foreach edge_kind rise fall
    let edges = 0
    let last_crossing = -1
    meas tran last_crossing when v(c1)=$&half $edge_kind=LAST td=$&window_start
    if last_crossing < 0
      let port_failures = port_failures + 1
    end
    let n = 1
    let crossing = 0
    while crossing < last_crossing - 1e-13
      let crossing = -1
      meas tran crossing when v(c1)=$&half $edge_kind=$&n td=$&window_start
      if crossing < 0
        let port_failures = port_failures + 1
        break
      end
      let lag = 1
      let k = 0
      while k < rise_count
        if abs(crossing - c2_rises[k]) < abs(lag)
          let lag = crossing - c2_rises[k]
        end
        let k = k + 1
      end
      if abs(lag) < 250e-12
        if lag < c1_lag_min
          let c1_lag_min = lag
        end
        if lag > c1_lag_max
          let c1_lag_max = lag
        end
        let edges = edges + 1
      end
      let n = n + 1
    end
    if edges < 2
      let port_failures = port_failures + 1
    end
  end

  let setup_slack_ps = setup_a
  if setup_b < setup_slack_ps
    let setup_slack_ps = setup_b
  end
  let hold_slack_ps = hold_a
  if hold_b < hold_slack_ps
    let hold_slack_ps = hold_b
  end
  if failures > 0
    let order_ok = 0
    let setup_slack_ps = -1000
    let hold_slack_ps = -1000
  end
  echo "order_ok_$level = $&order_ok"
  echo "bits_checked_$level = $&bits_checked"
  echo "decision_start_$level = $&found_start"
  echo "slicer_errors_$level = $&slicer_errors"
  echo "decisions_read_$level = $&decision_count"
  echo "setup_slack_a_ps_$level = $&setup_a"
  echo "hold_slack_a_ps_$level = $&hold_a"
  echo "setup_slack_b_ps_$level = $&setup_b"
  echo "hold_slack_b_ps_$level = $&hold_b"
  echo "setup_slack_ps_$level = $&setup_slack_ps"
  echo "hold_slack_ps_$level = $&hold_slack_ps"
end

* PORT TIMING OF BOTH RUNS
if port_failures > 0
  echo "port_timing_failures = $&port_failures"
  quit 1
end
let rx_d_first_ps = rx_d_first*1e12
let rx_d_last_ps = rx_d_last*1e12
let rx_d_setup_ps = rx_d_setup*1e12
let rx_d_hold_ps = rx_d_hold*1e12
let rx_ck1_lag_min_ps = c1_lag_min*1e12
let rx_ck1_lag_max_ps = c1_lag_max*1e12
echo "rx_d_first_ps = $&rx_d_first_ps"
echo "rx_d_last_ps = $&rx_d_last_ps"
echo "rx_d_setup_ps = $&rx_d_setup_ps"
echo "rx_d_hold_ps = $&rx_d_hold_ps"
echo "rx_ck1_lag_min_ps = $&rx_ck1_lag_min_ps"
echo "rx_ck1_lag_max_ps = $&rx_ck1_lag_max_ps"
.endc

.end
