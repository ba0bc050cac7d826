txchain

.param launch=1p

* A 1 Gohm shunt on every node lets the operating point converge at ff and 0 C, where gmin and source
* stepping both fail. It draws under a nanoamp from each node.
.option rshunt=1e9

* SUPPLIES
Vtx vdd_tx 0 {vdd}
Vphase vdd_phase 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vbench vdd_bench 0 {vdd}

* QUARTER-RATE PHASES
* Each phase comes through a pair of kit inverters, as in the lane, and each source starts at the level
* its phase has at time zero.
Vphase0 phase0_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Vphase90 phase90_source 0 pulse({vdd} 0 37.5p 15p 15p 110p 250p)
Vphase180 phase180_source 0 pulse({vdd} 0 100p 15p 15p 110p 250p)
Vphase270 phase270_source 0 pulse(0 {vdd} 37.5p 15p 15p 110p 250p)
Xphase0_first 0 vdd_phase phase0_source phase0_mid INVx2_ASAP7_75t_R
Xphase0_last 0 vdd_phase phase0_mid ck4_0 INVx4_ASAP7_75t_R
Xphase90_first 0 vdd_phase phase90_source phase90_mid INVx2_ASAP7_75t_R
Xphase90_last 0 vdd_phase phase90_mid ck4_90 INVx4_ASAP7_75t_R
Xphase180_first 0 vdd_phase phase180_source phase180_mid INVx2_ASAP7_75t_R
Xphase180_last 0 vdd_phase phase180_mid ck4_180 INVx4_ASAP7_75t_R
Xphase270_first 0 vdd_phase phase270_source phase270_mid INVx2_ASAP7_75t_R
Xphase270_last 0 vdd_phase phase270_mid ck4_270 INVx4_ASAP7_75t_R

* DIVIDER RESET
* The divider retimes the release on ck4: it takes it at the first falling edge of ck4_0 after it, and
* the rising edge after that one raises ck2i and is the first one counted. The two main runs release rst
* in the middle of a low half of ck4_0, and the release sweep moves it over one ck4 period.
.param release=787.5p
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+15p} 0)
Xrst_first 0 vdd_bench rst_source rst_mid INVx2_ASAP7_75t_R
Xrst_last 0 vdd_bench rst_mid rst INVx4_ASAP7_75t_R
Cwire_rst rst 0 {0.15f*cap_scale*wire_scale}

* BYTE PATTERN
* A three-bit counter steps on each rising edge of tx_ck2. Each data bit is its own function of the
* count, so any two bits differ in some byte and a swap or a slip of a whole byte changes the serial
* stream.
Aclock [tx_ck2] [tx_ck2_digital] clock_bridge
Acount0 count0_bar tx_ck2_digital null null count0 count0_bar launch_flop
Acount1 count1_next tx_ck2_digital null null count1 count1_bar launch_flop
Acount2 count2_next tx_ck2_digital null null count2 count2_bar launch_flop
Asum1 [count0 count1] count1_next xor_gate
Acarry1 [count0 count1] carry1 and_gate
Asum2 [count2 carry1] count2_next xor_gate
Abit5 [count1 count2] bit5 xor_gate
Abit6 [count0 count2] bit6 xnor_gate
Adrive [count0 count1_bar count1_next count2 count0_bar bit5 bit6 carry1]
+ [data0_bridge data1_bridge data2_bridge data3_bridge data4_bridge data5_bridge data6_bridge data7_bridge] drive_bridge

.model clock_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model launch_flop d_dff(clk_delay={launch} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model xor_gate d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model xnor_gate d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)

* LOGIC OUTPUTS
Xdata0_first 0 vdd_bench data0_bridge data0_mid INVx2_ASAP7_75t_R
Xdata0_last 0 vdd_bench data0_mid tx_d0 INVx4_ASAP7_75t_R
Xdata1_first 0 vdd_bench data1_bridge data1_mid INVx2_ASAP7_75t_R
Xdata1_last 0 vdd_bench data1_mid tx_d1 INVx4_ASAP7_75t_R
Xdata2_first 0 vdd_bench data2_bridge data2_mid INVx2_ASAP7_75t_R
Xdata2_last 0 vdd_bench data2_mid tx_d2 INVx4_ASAP7_75t_R
Xdata3_first 0 vdd_bench data3_bridge data3_mid INVx2_ASAP7_75t_R
Xdata3_last 0 vdd_bench data3_mid tx_d3 INVx4_ASAP7_75t_R
Xdata4_first 0 vdd_bench data4_bridge data4_mid INVx2_ASAP7_75t_R
Xdata4_last 0 vdd_bench data4_mid tx_d4 INVx4_ASAP7_75t_R
Xdata5_first 0 vdd_bench data5_bridge data5_mid INVx2_ASAP7_75t_R
Xdata5_last 0 vdd_bench data5_mid tx_d5 INVx4_ASAP7_75t_R
Xdata6_first 0 vdd_bench data6_bridge data6_mid INVx2_ASAP7_75t_R
Xdata6_last 0 vdd_bench data6_mid tx_d6 INVx4_ASAP7_75t_R
Xdata7_first 0 vdd_bench data7_bridge data7_mid INVx2_ASAP7_75t_R
Xdata7_last 0 vdd_bench data7_mid tx_d7 INVx4_ASAP7_75t_R
Cwire_tx_d0 tx_d0 0 {2f*cap_scale*wire_scale}
Cwire_tx_d1 tx_d1 0 {2f*cap_scale*wire_scale}
Cwire_tx_d2 tx_d2 0 {2f*cap_scale*wire_scale}
Cwire_tx_d3 tx_d3 0 {2f*cap_scale*wire_scale}
Cwire_tx_d4 tx_d4 0 {2f*cap_scale*wire_scale}
Cwire_tx_d5 tx_d5 0 {2f*cap_scale*wire_scale}
Cwire_tx_d6 tx_d6 0 {2f*cap_scale*wire_scale}
Cwire_tx_d7 tx_d7 0 {2f*cap_scale*wire_scale}

* CHAIN
* Connected and loaded as in the TX top, from the phase pins to the serial node. The predriver and
* driver have their own supply, so vdd_tx carries the pin buffers, the divider, ser8to4, mux4to1 and
* the tx_ck2 buffer.
Xpin0_first 0 vdd_tx ck4_0 ck4_0_b INVx2_ASAP7_75t_R
Xpin0_last 0 vdd_tx ck4_0_b ph0 INVx4_ASAP7_75t_R
Xpin90_first 0 vdd_tx ck4_90 ck4_90_b INVx2_ASAP7_75t_R
Xpin90_last 0 vdd_tx ck4_90_b ph90 INVx4_ASAP7_75t_R
Xpin180_first 0 vdd_tx ck4_180 ck4_180_b INVx2_ASAP7_75t_R
Xpin180_last 0 vdd_tx ck4_180_b ph180 INVx4_ASAP7_75t_R
Xpin270_first 0 vdd_tx ck4_270 ck4_270_b INVx2_ASAP7_75t_R
Xpin270_last 0 vdd_tx ck4_270_b ph270 INVx4_ASAP7_75t_R
Xdivider ph0 ph180 rst ck2i ck2ib ck2q ck2qb tx_ck1 ck1b vdd_tx 0 clkdiv_tx
Xser tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd_tx 0 ser8to4
Xmux s0 s1 s2 s3 ph0 ph90 ph180 ph270 serial vdd_tx 0 mux4to1
Xlogic_clock_first 0 vdd_tx ck2i ck2i_logic_b INVx2_ASAP7_75t_R
Xlogic_clock_last 0 vdd_tx ck2i_logic_b tx_ck2 INVx4_ASAP7_75t_R
Xpredriver serial up dn vdd_drive 0 predriver
Xdriver up dn tx_pad vdd_drive 0 driver_nn

* WIRE LOADS OF THE TX TOP
Cwire_ph0 ph0 0 {2f*cap_scale*wire_scale}
Cwire_ph90 ph90 0 {2f*cap_scale*wire_scale}
Cwire_ph180 ph180 0 {2f*cap_scale*wire_scale}
Cwire_ph270 ph270 0 {2f*cap_scale*wire_scale}
Cwire_ck4_0_b ck4_0_b 0 {0.15f*cap_scale*wire_scale}
Cwire_ck4_90_b ck4_90_b 0 {0.15f*cap_scale*wire_scale}
Cwire_ck4_180_b ck4_180_b 0 {0.15f*cap_scale*wire_scale}
Cwire_ck4_270_b ck4_270_b 0 {0.15f*cap_scale*wire_scale}
Cwire_ck2i ck2i 0 {2f*cap_scale*wire_scale}
Cwire_ck2ib ck2ib 0 {2f*cap_scale*wire_scale}
Cwire_ck2q ck2q 0 {2f*cap_scale*wire_scale}
Cwire_ck2qb ck2qb 0 {2f*cap_scale*wire_scale}
Cwire_s0 s0 0 {0.15f*cap_scale*wire_scale}
Cwire_s1 s1 0 {0.15f*cap_scale*wire_scale}
Cwire_s2 s2 0 {0.15f*cap_scale*wire_scale}
Cwire_s3 s3 0 {0.15f*cap_scale*wire_scale}
Cwire_serial serial 0 {0.15f*cap_scale*wire_scale}
Cwire_up up 0 {0.15f*cap_scale*wire_scale}
Cwire_dn dn 0 {0.15f*cap_scale*wire_scale}
Cwire_ck2i_logic_b ck2i_logic_b 0 {0.15f*cap_scale*wire_scale}
Cwire_ck1b ck1b 0 {0.15f*cap_scale*wire_scale}
Cwire_tx_pad tx_pad 0 {5f*cap_scale*wire_scale}
Cpad_tx tx_pad 0 {120f*cap_scale}

* LOADS OF THE LANE
Xload_tx_ck2 0 vdd_bench tx_ck2 tx_ck2_logic INVx2_ASAP7_75t_R
Xload_tx_ck1 0 vdd_bench tx_ck1 tx_ck1_logic INVx2_ASAP7_75t_R
Cwire_tx_ck2 tx_ck2 0 {2f*cap_scale*wire_scale}
Cwire_tx_ck1 tx_ck1 0 {2f*cap_scale*wire_scale}

.control
set num_threads=1
set xtrtol=7
let order_all = 1
let bits_all = 0
let capture_setup = 1
let capture_hold = 1
let stream_slack = vector(4)
let stream_slack = stream_slack + 1
let run = 0
let failed_runs = 0
let late_setting = 250p
let late_target = 250p
let sweep_phases = 8
let sweep_index = 0
let sweep_half = 0
let sweep_offset = 0
let sweep_checked = 0
let sweep_different = 0
let sweep_bits = 0
let sweep_edges_min = 99
let sweep_edges_max = 0
let sweep_margin = 1
let sweep_delay_error = 0
let sweep_high_ck2i = 1
let sweep_high_ck2q = 1
let sweep_high_ck1 = 1
let sweep_short = -1
let ck1_lag_min = 1
let ck1_lag_max = -1
let ck1_failures = 0
save rst ph0 ph90 ph180 ph270 ck2i ck2q tx_ck2 tx_ck1 tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 s0 s1 s2 s3 serial vdd_tx vtx#branch vphase#branch

* The late run takes away the launch delay that the early run measured, so its data moves 250 ps
* after tx_ck2 rises at every corner.
foreach pass 1 2
  if $pass eq 1
    alterparam launch = 1p
  else
    alterparam launch = $&late_setting
  end
  reset
  let points = 0
  tran 1p 6n 0 1p
  linearize rst ph0 ph90 ph180 ph270 ck2i ck2q tx_ck2 tx_ck1 tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 s0 s1 s2 s3 serial vdd_tx vtx#branch vphase#branch
  let run = run + 1
  let points = length(time)
  if points lt 5000
    echo "transient run $&run did not finish"
    let order_all = 0
    let failed_runs = failed_runs + 1
    continue
  end
  let order_ok = 1

  * CROSSINGS OF EVERY WATCHED NET
  let supply = v(vdd_tx)
  let half = 0.5 * supply[0]
  let step = time[1] - time[0]
  let sig_rst = v(rst)
  let sig_ph0 = v(ph0)
  let sig_ph90 = v(ph90)
  let sig_ph180 = v(ph180)
  let sig_ph270 = v(ph270)
  let sig_ck2i = v(ck2i)
  let sig_ck2q = v(ck2q)
  let sig_tx_ck2 = v(tx_ck2)
  let sig_tx_ck1 = v(tx_ck1)
  let sig_d0 = v(tx_d0)
  let sig_d1 = v(tx_d1)
  let sig_d2 = v(tx_d2)
  let sig_d3 = v(tx_d3)
  let sig_d4 = v(tx_d4)
  let sig_d5 = v(tx_d5)
  let sig_d6 = v(tx_d6)
  let sig_d7 = v(tx_d7)
  let sig_s0 = v(s0)
  let sig_s1 = v(s1)
  let sig_s2 = v(s2)
  let sig_s3 = v(s3)
  let sig_serial = v(serial)
  foreach net rst ph0 ph90 ph180 ph270 ck2i ck2q tx_ck2 tx_ck1 d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 serial
    let wave = sig_$net
    let found = vector(400)
    let direction = vector(400)
    let count = 0
    let i = 1
    while i lt points
      let below_before = wave[i - 1] lt half
      let below_now = wave[i] lt half
      if below_before ne below_now
        let a = wave[i - 1] - half
        let b = wave[i] - half
        let found[count] = time[i - 1] + step * a / (a - b)
        let direction[count] = 1 - 2 * below_now
        let count = count + 1
      end
      let i = i + 1
    end
    let cross_$net = found
    let dir_$net = direction
    let count_$net = count
  end

  * FIRST COUNTED EDGE
  * start is the rising edge of ph0, the buffered ck4_0, that first raises ck2i after reset: the first
  * one after the falling edge of ph0 that follows the release. Every phase is timed at the buffered
  * net that the divider and the mux see.
  let start = -1
  if count_rst gt 0
    let release = cross_rst[0]
    let taken = -1
    let k = 0
    while k lt count_ph0
      if taken lt 0
        if dir_ph0[k] lt 0
          if cross_ph0[k] gt release
            let taken = cross_ph0[k]
          end
        end
      end
      if taken gt 0
        if start lt 0
          if dir_ph0[k] gt 0
            if cross_ph0[k] gt taken
              let start = cross_ph0[k]
            end
          end
        end
      end
      let k = k + 1
    end
  end
  if start lt 0
    echo "no ph0 edge after the reset release"
    let order_ok = 0
    let start = 0
  end
  if count_ck2i lt 2
    echo "ck2i does not toggle"
    let order_ok = 0
  else
    if dir_ck2i[0] lt 0
      echo "ck2i falls first after reset"
      let order_ok = 0
    end
    if cross_ck2i[0] lt start
      echo "ck2i rises before the first counted edge"
      let order_ok = 0
    end
    if cross_ck2i[0] gt start + 100p
      echo "ck2i rises more than 100 ps after the first counted edge"
      let order_ok = 0
    end
  end

  * LAUNCH AFTER CK2I AND TX_CK2
  * Timed on the first move of tx_d0 one byte after start, from the last rising edges of ck2i and
  * tx_ck2 before it. d0 changes in every byte.
  let launch_time = -1
  let launch_logic = -1
  let move = -1
  let k = 0
  while k lt count_d0
    if move lt 0
      if cross_d0[k] gt start + 500p
        let move = cross_d0[k]
      end
    end
    let k = k + 1
  end
  if move gt 0
    let k = 0
    while k lt count_ck2i
      if dir_ck2i[k] gt 0
        if cross_ck2i[k] lt move
          let launch_time = move - cross_ck2i[k]
        end
      end
      let k = k + 1
    end
    let k = 0
    while k lt count_tx_ck2
      if dir_tx_ck2[k] gt 0
        if cross_tx_ck2[k] lt move
          let launch_logic = move - cross_tx_ck2[k]
        end
      end
      let k = k + 1
    end
  end
  if launch_logic lt 0
    echo "no move of tx_d0 after a tx_ck2 edge"
    let order_ok = 0
  else
    if run eq 1
      let late_setting = late_target + 1p - launch_logic
    end
  end

  * DIVIDER DELAY
  * The latest ck2i and tx_ck2 rising edges after the ph0 edge that raises them, from one byte after
  * start.
  let ck2i_delay = -1
  let tx_ck2_delay = -1
  let k = 0
  while k lt count_ph0
    let e = cross_ph0[k]
    if dir_ph0[k] gt 0
      if e gt start + 400p
        let m = 0
        while m lt count_ck2i
          if dir_ck2i[m] gt 0
            if cross_ck2i[m] gt e
              if cross_ck2i[m] lt e + 200p
                if cross_ck2i[m] - e gt ck2i_delay
                  let ck2i_delay = cross_ck2i[m] - e
                end
              end
            end
          end
          let m = m + 1
        end
        let m = 0
        while m lt count_tx_ck2
          if dir_tx_ck2[m] gt 0
            if cross_tx_ck2[m] gt e
              if cross_tx_ck2[m] lt e + 200p
                if cross_tx_ck2[m] - e gt tx_ck2_delay
                  let tx_ck2_delay = cross_tx_ck2[m] - e
                end
              end
            end
          end
          let m = m + 1
        end
      end
    end
    let k = k + 1
  end
  if ck2i_delay lt 0
    echo "no ck2i edge after ph0"
    let order_ok = 0
  end

  * TX_CK1 AFTER TX_CK2
  * Every edge of tx_ck1 from one byte after start is timed from the nearest rising edge of tx_ck2,
  * which is the edge that causes it. tx_ck1 leaves the divider without the buffer pair of tx_ck2, so
  * the lag can be negative.
  let ck1_rises = 0
  let ck1_falls = 0
  let k = 0
  while k lt count_tx_ck1
    let e = cross_tx_ck1[k]
    if e gt start + 400p
      let lag = 1
      let m = 0
      while m lt count_tx_ck2
        if dir_tx_ck2[m] gt 0
          if abs(e - cross_tx_ck2[m]) lt abs(lag)
            let lag = e - cross_tx_ck2[m]
          end
        end
        let m = m + 1
      end
      if abs(lag) lt 250p
        if dir_tx_ck1[k] gt 0
          let ck1_rises = ck1_rises + 1
        else
          let ck1_falls = ck1_falls + 1
        end
        if lag lt ck1_lag_min
          let ck1_lag_min = lag
        end
        if lag gt ck1_lag_max
          let ck1_lag_max = lag
        end
      end
    end
    let k = k + 1
  end
  if (ck1_rises lt 2) | (ck1_falls lt 2)
    echo "tx_ck1 has fewer than two rising and two falling edges near tx_ck2 in run $&run"
    let ck1_failures = ck1_failures + 1
    let order_ok = 0
  end

  * OUTPUT PHASE AGAINST THE UI GRID
  * Crossings of serial are folded onto one UI from start, and their mean sets the sampling phase.
  let ui = 62.5p
  let phase_sum = 0
  let phase_count = 0
  let phase_low = 1
  let phase_high = 0
  let k = 0
  while k lt count_serial
    let t = cross_serial[k]
    if t gt start + 500p
      if t lt start + 4500p
        let turns = (t - start) / ui
        let fraction = turns - floor(turns)
        let phase_sum = phase_sum + fraction
        let phase_count = phase_count + 1
        if fraction lt phase_low
          let phase_low = fraction
        end
        if fraction gt phase_high
          let phase_high = fraction
        end
      end
    end
    let k = k + 1
  end
  let offset = 0
  if phase_count lt 8
    echo "serial has too few transitions"
    let order_ok = 0
  else
    let offset = ui * phase_sum / phase_count
    if phase_high - phase_low gt 0.4
      echo "serial transitions are spread over the UI"
      let order_ok = 0
    end
  end

  * BIT ORDER
  * Byte n is the count after the nth rising edge of tx_ck2, and its bit j is sampled at the centre of
  * UI j, two ck4 periods after the edge of ph0 that launched it.
  let errors = 0
  let checked = 0
  let n = 1
  while n le 8
    let count_now = n - 8 * floor(n / 8)
    let c0 = count_now - 2 * floor(count_now / 2)
    let c1 = floor(count_now / 2) - 2 * floor(count_now / 4)
    let c2 = floor(count_now / 4)
    let j = 0
    while j lt 8
      if j eq 0
        let expected = c0
      end
      if j eq 1
        let expected = 1 - c1
      end
      if j eq 2
        let expected = abs(c0 - c1)
      end
      if j eq 3
        let expected = c2
      end
      if j eq 4
        let expected = 1 - c0
      end
      if j eq 5
        let expected = abs(c1 - c2)
      end
      if j eq 6
        let expected = 1 - abs(c0 - c2)
      end
      if j eq 7
        let expected = c0 * c1
      end
      let t = start + (n - 1) * 500p + 500p + j * ui + offset + 0.5 * ui
      let index = floor((t - time[0]) / step + 0.5)
      if index lt points
        let seen = sig_serial[index] gt half
        if seen ne expected
          let errors = errors + 1
        end
        let checked = checked + 1
      end
      let j = j + 1
    end
    let n = n + 1
  end
  if checked lt 64
    echo "the run ended before the last byte"
    let order_ok = 0
  end
  if errors gt 0
    let order_ok = 0
  end
  let bits_all = bits_all + checked
  if order_ok eq 0
    let order_all = 0
  end

  * CAPTURE OF THE BYTE
  * Every bit is caught as ck2q falls. Setup runs from the last move of tx_d to that edge, hold from the
  * edge to the next move, both at the half-supply crossings.
  foreach net d0 d1 d2 d3 d4 d5 d6 d7
    let data = cross_$net
    let data_count = count_$net
    let seen_edges = 0
    let k = 0
    while k lt count_ck2q
      let e = cross_ck2q[k]
      if dir_ck2q[k] lt 0
        if e gt start
          if e lt start + 4000p
            let before = -1
            let after = -1
            let m = 0
            while m lt data_count
              if data[m] lt e
                let before = data[m]
              end
              if after lt 0
                if data[m] gt e
                  let after = data[m]
                end
              end
              let m = m + 1
            end
            if before gt 0
              if after gt 0
                let seen_edges = seen_edges + 1
                if e - before lt capture_setup
                  let capture_setup = e - before
                end
                if after - e lt capture_hold
                  let capture_hold = after - e
                end
              end
            end
          end
        end
      end
      let k = k + 1
    end
    if seen_edges eq 0
      echo "no capture edge found for $net"
      let order_all = 0
    end
  end

  * STREAM CHANGES AROUND THE RETIMING EDGES
  * The retiming latch of stream k closes as phase 90k+180 falls. Each move of the stream is timed from
  * the closing edge before it and to the one after it, and the nearer of the two is its slack.
  let closing_s0 = cross_ph180
  let closing_s1 = cross_ph270
  let closing_s2 = cross_ph0
  let closing_s3 = cross_ph90
  let closing_dir_s0 = dir_ph180
  let closing_dir_s1 = dir_ph270
  let closing_dir_s2 = dir_ph0
  let closing_dir_s3 = dir_ph90
  let closing_count_s0 = count_ph180
  let closing_count_s1 = count_ph270
  let closing_count_s2 = count_ph0
  let closing_count_s3 = count_ph90
  let stream = 0
  foreach net s0 s1 s2 s3
    let moves = cross_$net
    let move_count = count_$net
    let edges = closing_$net
    let edge_dir = closing_dir_$net
    let edge_count = closing_count_$net
    let slack = 1
    let timed = 0
    let m = 0
    while m lt move_count
      let t = moves[m]
      if t gt start + 250p
        if t lt start + 4500p
          let before = -1
          let after = -1
          let k = 0
          while k lt edge_count
            if edge_dir[k] lt 0
              if edges[k] lt t
                let before = edges[k]
              end
              if after lt 0
                if edges[k] gt t
                  let after = edges[k]
                end
              end
            end
            let k = k + 1
          end
          if before gt 0
            if after gt 0
              let timed = timed + 1
              if t - before lt slack
                let slack = t - before
              end
              if after - t lt slack
                let slack = after - t
              end
            end
          end
        end
      end
      let m = m + 1
    end
    if timed eq 0
      echo "no move of $net between two retiming edges"
      let order_all = 0
      let slack = 0
    end
    if slack lt stream_slack[stream]
      let stream_slack[stream] = slack
    end
    let stream = stream + 1
  end

  * SUPPLY CURRENT OVER FOUR BYTES
  let chain_charge = 0
  let phase_charge = 0
  let samples = 0
  let chain_current = i(vtx)
  let phase_current = i(vphase)
  let i = floor((start + 1000p - time[0]) / step)
  let last = floor((start + 3000p - time[0]) / step)
  while i lt last
    let chain_charge = chain_charge - chain_current[i]
    let phase_charge = phase_charge - phase_current[i]
    let samples = samples + 1
    let i = i + 1
  end

  * FIGURES OF THIS RUN
  let launch_ps = floor(launch_time / 1p * 10 + 0.5) / 10
  let launch_logic_ps = floor(launch_logic / 1p * 10 + 0.5) / 10
  if run eq 1
    let ck2i_delay = floor(ck2i_delay / 1p * 10 + 0.5) / 10
    let tx_ck2_delay = floor(tx_ck2_delay / 1p * 10 + 0.5) / 10
    let energy = floor(supply[0] * chain_charge / samples * 62.5p / 1p * 1e4 + 0.5) / 1e4
    let phase_energy = floor(supply[0] * phase_charge / samples * 62.5p / 1p * 1e4 + 0.5) / 1e4
    let d0_delay = floor((offset + 0.5 * ui) / 1p * 10 + 0.5) / 10
    echo "ck2i_delay_ps = $&ck2i_delay"
    echo "tx_ck2_delay_ps = $&tx_ck2_delay"
    echo "launch_early_ps = $&launch_ps"
    echo "launch_early_after_tx_ck2_ps = $&launch_logic_ps"
    echo "energy_pj_per_bit = $&energy"
    echo "phase_driver_energy_pj_per_bit = $&phase_energy"
    echo "d0_delay_ps = $&d0_delay"
    let sweep_half = half
    let sweep_offset = offset
  else
    echo "launch_late_ps = $&launch_ps"
    echo "launch_late_after_tx_ck2_ps = $&launch_logic_ps"
  end
  if errors gt 0
    echo "run $&run has $&errors wrong bits of $&checked"
  end
end

* RELEASE SWEEP
* rst is released at eight instants evenly spread over one ck4 period, with the early launch, in short
* runs that save only the nets read here. Their time step is capped at 5 ps, against 1 ps in the main
* runs, which cut their CPU time by more than half and moved no figure by more than 0.6 ps at ss. In every run the release must be taken at the first falling
* edge of ph0 after it (or the next one for a release less than 30 ps before that edge, inside the
* setup of the first latch), the internal reset must rise while ph0 is low, and the next rising edge of
* ph0 must raise ck2i with the steady delay. ck2q must first rise on the falling edge after it, and ck1
* must first rise after that same ck2i edge. The first high pulse of ck2i, ck2q and ck1 must be no more
* than 5 ps shorter than the pulse after it, and the first two bytes must come out at out as in the main
* runs, sampled on the UI grid of the early run.
delete all
save rst ph0 ck2i ck2q tx_ck1 serial xdivider.rst_bar
alterparam launch = 1p
while sweep_index lt sweep_phases
  let release_at = 412.5p + sweep_index * 250p / sweep_phases
  let stop_at = release_at + 2100p
  alterparam release = $&release_at
  reset
  let points = 0
  tran 1p $&stop_at 0 5p
  linearize rst ph0 ck2i ck2q tx_ck1 serial xdivider.rst_bar
  let points = length(time)
  let phase_ok = 1
  if points lt 1500
    echo "release run $&sweep_index did not finish"
    let phase_ok = 0
  else
    let step = time[1] - time[0]
    let half = sweep_half
    let sig_rst = v(rst)
    let sig_ph0 = v(ph0)
    let sig_ck2i = v(ck2i)
    let sig_ck2q = v(ck2q)
    let sig_ck1 = v(tx_ck1)
    let sig_bar = v(xdivider.rst_bar)
    let sig_serial = v(serial)
    * The waves are scanned in strides of 5 points, and point by point only in a stride whose ends lie
    * on opposite sides of half supply, which takes a fifth of the time of the main runs' scan. A pulse
    * narrower than 5 ps that starts and ends inside one stride is not seen.
    foreach net rst ph0 ck2i ck2q ck1 bar
      let wave = sig_$net
      let found = vector(100)
      let direction = vector(100)
      let count = 0
      let i = 0
      while i lt points - 1
        let j = i + 5
        if j gt points - 1
          let j = points - 1
        end
        let below_before = wave[i] lt half
        let below_now = wave[j] lt half
        if below_before ne below_now
          let m = i + 1
          while m le j
            let below_before = wave[m - 1] lt half
            let below_now = wave[m] lt half
            if below_before ne below_now
              let a = wave[m - 1] - half
              let b = wave[m] - half
              let found[count] = time[m - 1] + step * a / (a - b)
              let direction[count] = 1 - 2 * below_now
              let count = count + 1
            end
            let m = m + 1
          end
        end
        let i = j
      end
      let cross_$net = found
      let dir_$net = direction
      let count_$net = count
    end

    * RETIMED RELEASE
    * taken is the falling edge of ph0 before the internal reset rises, and edge the rising edge after it.
    let release = -1
    if count_rst gt 0
      if dir_rst[0] lt 0
        let release = cross_rst[0]
      end
    end
    let bar_rise = -1
    let k = 0
    while k lt count_bar
      if dir_bar[k] gt 0
        let bar_rise = cross_bar[k]
      end
      let k = k + 1
    end
    let first_fall = -1
    let second_fall = -1
    let taken = -1
    let edge = -1
    let edges_after_release = 0
    let k = 0
    while k lt count_ph0
      let e = cross_ph0[k]
      if dir_ph0[k] lt 0
        if e gt release
          if first_fall gt 0
            if second_fall lt 0
              let second_fall = e
            end
          else
            let first_fall = e
          end
        end
        if e lt bar_rise
          let taken = e
        end
      else
        if taken gt 0
          if edge lt 0
            if e gt bar_rise
              let edge = e
            end
          end
        end
        if e gt release
          if edge lt 0
            let edges_after_release = edges_after_release + 1
          end
        end
      end
      let k = k + 1
    end
    if release lt 0
      echo "release run $&sweep_index: rst does not fall"
      let phase_ok = 0
    end
    if bar_rise lt 0
      echo "release run $&sweep_index: the internal reset does not rise"
      let phase_ok = 0
    end
    if edge lt 0
      echo "release run $&sweep_index: no ph0 edge after the internal release"
      let phase_ok = 0
    end
    if phase_ok gt 0
      let edges_after_release = edges_after_release + 1
      let on_time = taken eq first_fall
      if taken eq second_fall
        if first_fall - release lt 30p
          let on_time = 1
        end
      end
      if on_time eq 0
        echo "release run $&sweep_index: the release is taken on the wrong falling edge of ph0"
        let phase_ok = 0
      end
      let margin = edge - bar_rise
      if margin lt sweep_margin
        let sweep_margin = margin
      end
      if margin lt 30p
        echo "release run $&sweep_index: the internal reset rises less than 30 ps before ph0"
        let phase_ok = 0
      end
      if edges_after_release lt sweep_edges_min
        let sweep_edges_min = edges_after_release
      end
      if edges_after_release gt sweep_edges_max
        let sweep_edges_max = edges_after_release
      end
    end

    * FIRST EDGES AND FIRST PHASES
    if phase_ok gt 0
      if count_ck2i lt 4
        echo "release run $&sweep_index: ck2i does not toggle twice"
        let phase_ok = 0
      end
      if count_ck2q lt 4
        echo "release run $&sweep_index: ck2q does not toggle twice"
        let phase_ok = 0
      end
      if count_ck1 lt 4
        echo "release run $&sweep_index: ck1 does not toggle twice"
        let phase_ok = 0
      end
    end
    if phase_ok gt 0
      if dir_ck2i[0] lt 0
        echo "release run $&sweep_index: ck2i falls first"
        let phase_ok = 0
      end
      let first_delay = cross_ck2i[0] - edge
      if first_delay lt 0
        echo "release run $&sweep_index: ck2i rises before the first counted edge"
        let phase_ok = 0
      end
      if first_delay gt 100p
        echo "release run $&sweep_index: ck2i rises more than 100 ps after the first counted edge"
        let phase_ok = 0
      end
      * The second rising edge of ck2i comes two ck4 periods later, after the last ph0 edge before it.
      let later_edge = -1
      let k = 0
      while k lt count_ph0
        if dir_ph0[k] gt 0
          if cross_ph0[k] lt cross_ck2i[2]
            let later_edge = cross_ph0[k]
          end
        end
        let k = k + 1
      end
      let delay_error = abs(first_delay - (cross_ck2i[2] - later_edge))
      if delay_error gt sweep_delay_error
        let sweep_delay_error = delay_error
      end
      if delay_error gt 5p
        echo "release run $&sweep_index: the first ck2i edge is more than 5 ps off the steady delay"
        let phase_ok = 0
      end
      let q_edge = -1
      let k = 0
      while k lt count_ph0
        if q_edge lt 0
          if dir_ph0[k] lt 0
            if cross_ph0[k] gt cross_ck2i[0]
              let q_edge = cross_ph0[k]
            end
          end
        end
        let k = k + 1
      end
      if dir_ck2q[0] lt 0
        echo "release run $&sweep_index: ck2q falls first"
        let phase_ok = 0
      end
      if cross_ck2q[0] lt q_edge
        echo "release run $&sweep_index: ck2q rises before the falling edge after the first ck2i edge"
        let phase_ok = 0
      end
      if cross_ck2q[0] gt q_edge + 100p
        echo "release run $&sweep_index: ck2q rises more than 100 ps after the falling edge after the first ck2i edge"
        let phase_ok = 0
      end
      if dir_ck1[0] lt 0
        echo "release run $&sweep_index: ck1 falls first"
        let phase_ok = 0
      end
      if cross_ck1[0] lt cross_ck2i[0]
        echo "release run $&sweep_index: ck1 rises before the first ck2i edge"
        let phase_ok = 0
      end
      if cross_ck1[0] gt cross_ck2i[0] + 200p
        echo "release run $&sweep_index: ck1 rises more than 200 ps after the first ck2i edge"
        let phase_ok = 0
      end
      let high_ck2i = cross_ck2i[1] - cross_ck2i[0]
      let high_ck2q = cross_ck2q[1] - cross_ck2q[0]
      let high_ck1 = cross_ck1[1] - cross_ck1[0]
      let short_ck2i = cross_ck2i[3] - cross_ck2i[2] - high_ck2i
      let short_ck2q = cross_ck2q[3] - cross_ck2q[2] - high_ck2q
      let short_ck1 = cross_ck1[3] - cross_ck1[2] - high_ck1
      if high_ck2i lt sweep_high_ck2i
        let sweep_high_ck2i = high_ck2i
      end
      if high_ck2q lt sweep_high_ck2q
        let sweep_high_ck2q = high_ck2q
      end
      if high_ck1 lt sweep_high_ck1
        let sweep_high_ck1 = high_ck1
      end
      let short = short_ck2i
      if short_ck2q gt short
        let short = short_ck2q
      end
      if short_ck1 gt short
        let short = short_ck1
      end
      if short gt sweep_short
        let sweep_short = short
      end
      if short gt 5p
        echo "release run $&sweep_index: a first high phase is more than 5 ps short"
        let phase_ok = 0
      end

      * BIT ORDER OF THE FIRST TWO BYTES
      let ui = 62.5p
      let errors = 0
      let n = 1
      while n le 2
        let count_now = n
        let c0 = count_now - 2 * floor(count_now / 2)
        let c1 = floor(count_now / 2) - 2 * floor(count_now / 4)
        let c2 = floor(count_now / 4)
        let j = 0
        while j lt 8
          if j eq 0
            let expected = c0
          end
          if j eq 1
            let expected = 1 - c1
          end
          if j eq 2
            let expected = abs(c0 - c1)
          end
          if j eq 3
            let expected = c2
          end
          if j eq 4
            let expected = 1 - c0
          end
          if j eq 5
            let expected = abs(c1 - c2)
          end
          if j eq 6
            let expected = 1 - abs(c0 - c2)
          end
          if j eq 7
            let expected = c0 * c1
          end
          let t = edge + (n - 1) * 500p + 500p + j * ui + sweep_offset + 0.5 * ui
          let index = floor((t - time[0]) / step + 0.5)
          if index lt points
            let seen = sig_serial[index] gt half
            if seen ne expected
              let errors = errors + 1
            end
            let sweep_bits = sweep_bits + 1
          else
            let errors = errors + 1
          end
          let j = j + 1
        end
        let n = n + 1
      end
      if errors gt 0
        echo "release run $&sweep_index: $&errors of the first 16 bits are wrong"
        let phase_ok = 0
      end
      let release_ps = floor(release / 1p * 10 + 0.5) / 10
      let edge_ps = floor(edge / 1p * 10 + 0.5) / 10
      let margin_ps = floor(margin / 1p * 10 + 0.5) / 10
      let high_ck2i_ps = floor(high_ck2i / 1p * 10 + 0.5) / 10
      let high_ck2q_ps = floor(high_ck2q / 1p * 10 + 0.5) / 10
      let high_ck1_ps = floor(high_ck1 / 1p * 10 + 0.5) / 10
      echo "release run $&sweep_index: rst falls at $&release_ps ps, ph0 rising edge $&edges_after_release after it at $&edge_ps ps raises ck2i, internal reset $&margin_ps ps before it, first highs $&high_ck2i_ps $&high_ck2q_ps $&high_ck1_ps ps"
    end
  end
  let sweep_checked = sweep_checked + 1
  if phase_ok eq 0
    let sweep_different = sweep_different + 1
    let order_all = 0
  end
  let sweep_index = sweep_index + 1
end

* FIGURES OF BOTH RUNS
* The worst stream is the first one with the least slack.
let worst_slack = 1
let worst_stream = -1
let k = 0
while k lt 4
  if stream_slack[k] lt worst_slack
    let worst_slack = stream_slack[k]
    let worst_stream = k
  end
  let k = k + 1
end
let sweep_margin = floor(sweep_margin / 1p * 10 + 0.5) / 10
let sweep_delay_error = floor(sweep_delay_error / 1p * 10 + 0.5) / 10
let sweep_high_ck2i = floor(sweep_high_ck2i / 1p * 10 + 0.5) / 10
let sweep_high_ck2q = floor(sweep_high_ck2q / 1p * 10 + 0.5) / 10
let sweep_high_ck1 = floor(sweep_high_ck1 / 1p * 10 + 0.5) / 10
let sweep_short = floor(sweep_short / 1p * 10 + 0.5) / 10
echo "release_phases = $&sweep_checked"
echo "release_phases_different = $&sweep_different"
echo "release_bits_checked = $&sweep_bits"
echo "release_edges_min = $&sweep_edges_min"
echo "release_edges_max = $&sweep_edges_max"
echo "release_margin_ps = $&sweep_margin"
echo "release_ck2i_delay_error_ps = $&sweep_delay_error"
echo "release_ck2i_first_high_ps = $&sweep_high_ck2i"
echo "release_ck2q_first_high_ps = $&sweep_high_ck2q"
echo "release_ck1_first_high_ps = $&sweep_high_ck1"
echo "release_first_phase_short_ps = $&sweep_short"
echo "order_ok = $&order_all"
echo "bits_checked = $&bits_all"
if failed_runs gt 0
  quit 1
end
let slack0 = floor(stream_slack[0] / 1p * 10 + 0.5) / 10
let slack1 = floor(stream_slack[1] / 1p * 10 + 0.5) / 10
let slack2 = floor(stream_slack[2] / 1p * 10 + 0.5) / 10
let slack3 = floor(stream_slack[3] / 1p * 10 + 0.5) / 10
echo "stream0_slack_ps = $&slack0"
echo "stream1_slack_ps = $&slack1"
echo "stream2_slack_ps = $&slack2"
echo "stream3_slack_ps = $&slack3"
let worst_slack = floor(worst_slack / 1p * 10 + 0.5) / 10
let capture_setup = floor(capture_setup / 1p * 10 + 0.5) / 10
let capture_hold = floor(capture_hold / 1p * 10 + 0.5) / 10
echo "stream_slack_ps = $&worst_slack"
echo "stream_slack_stream = $&worst_stream"
echo "capture_setup_slack_ps = $&capture_setup"
echo "capture_hold_slack_ps = $&capture_hold"
if ck1_failures gt 0
  quit 1
end
let ck1_lag_min = floor(ck1_lag_min / 1p * 10 + 0.5) / 10
let ck1_lag_max = floor(ck1_lag_max / 1p * 10 + 0.5) / 10
echo "tx_ck1_lag_min_ps = $&ck1_lag_min"
echo "tx_ck1_lag_max_ps = $&ck1_lag_max"
.endc

.end
