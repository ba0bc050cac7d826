txchain

.param launch=1p

* A 1 Gohm shunt on every node lets the operating point converge at ff and 0 C, where gmin and source
* stepping both fail. It draws under a nanoamp from each node.
.option rshunt=1e9

* SUPPLIES
Vtx vdd_tx 0 {vdd}
Vphase vdd_phase 0 {vdd}
Vbench vdd_bench 0 {vdd}

* QUARTER-RATE PHASES
Vphase0 phase0_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Vphase90 phase90_source 0 pulse({vdd} 0 37.5p 15p 15p 110p 250p)
Vphase180 phase180_source 0 pulse({vdd} 0 100p 15p 15p 110p 250p)
Vphase270 phase270_source 0 pulse(0 {vdd} 37.5p 15p 15p 110p 250p)
Nphase0_first_p phase0_mid phase0_source vdd_phase vdd_phase pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase0_first_n phase0_mid phase0_source 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase0_last_p ck4_0 phase0_mid vdd_phase vdd_phase pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates
Nphase0_last_n ck4_0 phase0_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates

Nphase90_first_p phase90_mid phase90_source vdd_phase vdd_phase pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase90_first_n phase90_mid phase90_source 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase90_last_p ck4_90 phase90_mid vdd_phase vdd_phase pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates
Nphase90_last_n ck4_90 phase90_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates

Nphase180_first_p phase180_mid phase180_source vdd_phase vdd_phase pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase180_first_n phase180_mid phase180_source 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase180_last_p ck4_180 phase180_mid vdd_phase vdd_phase pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates
Nphase180_last_n ck4_180 phase180_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates

Nphase270_first_p phase270_mid phase270_source vdd_phase vdd_phase pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase270_first_n phase270_mid phase270_source 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ kit-size first stage
Nphase270_last_p ck4_270 phase270_mid vdd_phase vdd_phase pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates
Nphase270_last_n ck4_270 phase270_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ about twenty fins of divider and mux gates

Cwire_ck4_0 ck4_0 0 {2f*cap_scale*wire_scale}
Cwire_ck4_90 ck4_90 0 {2f*cap_scale*wire_scale}
Cwire_ck4_180 ck4_180 0 {2f*cap_scale*wire_scale}
Cwire_ck4_270 ck4_270 0 {2f*cap_scale*wire_scale}

* DIVIDER RESET
* Released in the middle of a low half of ck4_0, so the next rising edge of ck4_0 is the first one counted.
Vrst rst_source 0 pwl(0 {vdd} 1037.5p {vdd} 1052.5p 0)
Nrst_first_p rst_mid rst_source vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static control
Nrst_first_n rst_mid rst_source 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static control
Nrst_last_p rst rst_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static control
Nrst_last_n rst rst_mid 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static control
Cwire_rst rst 0 {0.15f*cap_scale*wire_scale}

* BYTE PATTERN
* A three-bit counter steps once per byte. Each data bit is its own function of the count, so any two
* bits differ in some byte and a swap or a slip of a whole byte changes the serial stream.
Aclock [ck2i] [ck2i_logic] clock_bridge
Acount0 count0_bar ck2i_logic null null count0 count0_bar launch_flop
Acount1 count1_next ck2i_logic null null count1 count1_bar launch_flop
Acount2 count2_next ck2i_logic null null count2 count2_bar launch_flop
Asum1 [count0 count1] count1_next xor_gate
Acarry1 [count0 count1] carry1 and_gate
Asum2 [count2 carry1] count2_next xor_gate
Abit5 [count1 count2] bit5 xor_gate
Abit6 [count0 count2] bit6 xnor_gate
Adrive [count0 count1_bar count1_next count2 count0_bar bit5 bit6 carry1]
+ [data0_bridge data1_bridge data2_bridge data3_bridge data4_bridge data5_bridge data6_bridge data7_bridge] drive_bridge

.model clock_bridge adc_bridge(in_low=0.3 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model launch_flop d_dff(clk_delay={launch} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model xor_gate d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model xnor_gate d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
Ndata0_first_p data0_mid data0_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata0_first_n data0_mid data0_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata0_last_p d0 data0_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata0_last_n d0 data0_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata1_first_p data1_mid data1_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata1_first_n data1_mid data1_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata1_last_p d1 data1_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata1_last_n d1 data1_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata2_first_p data2_mid data2_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata2_first_n data2_mid data2_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata2_last_p d2 data2_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata2_last_n d2 data2_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata3_first_p data3_mid data3_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata3_first_n data3_mid data3_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata3_last_p d3 data3_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata3_last_n d3 data3_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata4_first_p data4_mid data4_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata4_first_n data4_mid data4_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata4_last_p d4 data4_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata4_last_n d4 data4_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata5_first_p data5_mid data5_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata5_first_n data5_mid data5_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata5_last_p d5 data5_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata5_last_n d5 data5_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata6_first_p data6_mid data6_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata6_first_n data6_mid data6_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata6_last_p d6 data6_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata6_last_n d6 data6_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire

Ndata7_first_p data7_mid data7_bridge vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata7_first_n data7_mid data7_bridge 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic output stage
Ndata7_last_p d7 data7_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire
Ndata7_last_n d7 data7_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ logic output into the bridge wire


Cwire_d0 d0 0 {2f*cap_scale*wire_scale}
Cwire_d1 d1 0 {2f*cap_scale*wire_scale}
Cwire_d2 d2 0 {2f*cap_scale*wire_scale}
Cwire_d3 d3 0 {2f*cap_scale*wire_scale}
Cwire_d4 d4 0 {2f*cap_scale*wire_scale}
Cwire_d5 d5 0 {2f*cap_scale*wire_scale}
Cwire_d6 d6 0 {2f*cap_scale*wire_scale}
Cwire_d7 d7 0 {2f*cap_scale*wire_scale}

* CHAIN
Xdivider ck4_0 ck4_180 rst ck2i ck2ib ck2q ck2qb ck1 ck1b vdd_tx 0 clkdiv_tx
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd_tx 0 ser8to4
Xmux s0 s1 s2 s3 ck4_0 ck4_90 ck4_180 ck4_270 out vdd_tx 0 mux4to1

* LOADS
Cwire_ck2i ck2i 0 {2f*cap_scale*wire_scale}
Cwire_ck2ib ck2ib 0 {2f*cap_scale*wire_scale}
Cwire_ck2q ck2q 0 {2f*cap_scale*wire_scale}
Cwire_ck2qb ck2qb 0 {2f*cap_scale*wire_scale}
Cwire_ck1 ck1 0 {2f*cap_scale*wire_scale}
Cwire_ck1b ck1b 0 {2f*cap_scale*wire_scale}
Cwire_s0 s0 0 {0.15f*cap_scale*wire_scale}
Cwire_s1 s1 0 {0.15f*cap_scale*wire_scale}
Cwire_s2 s2 0 {0.15f*cap_scale*wire_scale}
Cwire_s3 s3 0 {0.15f*cap_scale*wire_scale}

Nlogic_ck2_p logic_ck2_in ck2i vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input
Nlogic_ck2_n logic_ck2_in ck2i 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input
Nlogic_ck1_p logic_ck1_in ck1 vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input
Nlogic_ck1_n logic_ck1_in ck1 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input
Nlogic_ck1b_p logic_ck1b_in ck1b vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input
Nlogic_ck1b_n logic_ck1b_in ck1b 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ logic clock input

Cpredriver out 0 {1.5f*cap_scale}
Npredriver_p predriver_out out vdd_bench vdd_bench pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ first stages of the predriver
Npredriver_n predriver_out out 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ first stages of the predriver
Cpredriver_out predriver_out 0 {1.5f*cap_scale}

.control
let order_all = 1
let bits_all = 0
let ser_setup = 1
let ser_hold = 1
let retime_setup = 1
let retime_hold = 1
let slack_pairs = 0
let run = 0
let failed_runs = 0
let late_setting = 150p
save rst ck4_0 ck4_90 ck4_180 ck4_270 ck2i ck2q d0 d4 d5 d6 d7 xser.d6_held xser.d7_held s0 s1 s2 s3 out vdd_tx vtx#branch vphase#branch

* The late run takes away the bench driver delay that the early run measured, so its data moves 150 ps
* after ck2i rises at every corner.
foreach pass 1 2
  if $pass eq 1
    alterparam launch = 1p
  else
    alterparam launch = $&late_setting
  end
  reset
  let points = 0
  tran 1p 6n 0 1p
  linearize rst ck4_0 ck4_90 ck4_180 ck4_270 ck2i ck2q d0 d4 d5 d6 d7 xser.d6_held xser.d7_held s0 s1 s2 s3 out vdd_tx vtx#branch vphase#branch
  let run = run + 1
  let points = length(time)
  if points lt 5000
    echo "transient run $&run did not finish"
    let order_all = 0
    let failed_runs = failed_runs + 1
    continue
  end
  let order_ok = 1
  let run_setup = 1
  let run_hold = 1

  * CROSSINGS OF EVERY WATCHED NET
  let supply = v(vdd_tx)
  let half = 0.5 * supply[0]
  let step = time[1] - time[0]
  let sig_rst = v(rst)
  let sig_ck4_0 = v(ck4_0)
  let sig_ck4_90 = v(ck4_90)
  let sig_ck4_180 = v(ck4_180)
  let sig_ck4_270 = v(ck4_270)
  let sig_ck2i = v(ck2i)
  let sig_ck2q = v(ck2q)
  let sig_d0 = v(d0)
  let sig_d4 = v(d4)
  let sig_d5 = v(d5)
  let sig_d6 = v(d6)
  let sig_d7 = v(d7)
  let sig_held6 = v(xser.d6_held)
  let sig_held7 = v(xser.d7_held)
  let sig_s0 = v(s0)
  let sig_s1 = v(s1)
  let sig_s2 = v(s2)
  let sig_s3 = v(s3)
  let sig_out = v(out)
  foreach net rst ck4_0 ck4_90 ck4_180 ck4_270 ck2i ck2q d0 d4 d5 d6 d7 held6 held7 s0 s1 s2 s3 out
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
  * start is the rising edge of ck4_0 that first raises ck2i after reset.
  let start = -1
  if count_rst gt 0
    let release = cross_rst[0]
    let k = 0
    while k lt count_ck4_0
      if start lt 0
        if dir_ck4_0[k] gt 0
          if cross_ck4_0[k] gt release
            let start = cross_ck4_0[k]
          end
        end
      end
      let k = k + 1
    end
  end
  if start lt 0
    echo "no ck4_0 edge after the reset release"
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

  * LAUNCH TIME AFTER CK2I
  let launch_time = 0
  if count_d0 gt 0
    let launch_time = cross_d0[0] - cross_ck2i[0]
    if run eq 1
      let late_setting = 151p - launch_time
    end
  else
    echo "d0 never moves"
    let order_ok = 0
  end

  * OUTPUT PHASE AGAINST THE UI GRID
  * Crossings of out are folded onto one UI from start, and their mean sets the sampling phase.
  let ui = 62.5p
  let phase_sum = 0
  let phase_count = 0
  let phase_low = 1
  let phase_high = 0
  let k = 0
  while k lt count_out
    let t = cross_out[k]
    if t gt start + 250p
      if t lt start + 4250p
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
    echo "out has too few transitions"
    let order_ok = 0
  else
    let offset = ui * phase_sum / phase_count
    if phase_high - phase_low gt 0.4
      echo "out transitions are spread over the UI"
      let order_ok = 0
    end
  end

  * BIT ORDER
  * Byte n is the count after the nth rising edge of ck2i, and its bit j is sampled at the centre of UI j,
  * one ck4 period after the edge of ck4_0 that launched it.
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
      let t = start + (n - 1) * 500p + 250p + j * ui + offset + 0.5 * ui
      let index = floor((t - time[0]) / step + 0.5)
      if index lt points
        let seen = sig_out[index] gt half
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

  * CAPTURE EDGES
  * ser8to4 captures d4 to d7 as ck2q falls and the I-side late latches as ck2i rises. Each retiming
  * latch closes as its opposite phase falls.
  let edge_d4 = cross_ck2q
  let edge_d5 = cross_ck2q
  let edge_d6 = cross_ck2q
  let edge_d7 = cross_ck2q
  let edge_held6 = cross_ck2i
  let edge_held7 = cross_ck2i
  let edge_s0 = cross_ck4_180
  let edge_s1 = cross_ck4_270
  let edge_s2 = cross_ck4_0
  let edge_s3 = cross_ck4_90
  let edgedir_d4 = dir_ck2q
  let edgedir_d5 = dir_ck2q
  let edgedir_d6 = dir_ck2q
  let edgedir_d7 = dir_ck2q
  let edgedir_held6 = dir_ck2i
  let edgedir_held7 = dir_ck2i
  let edgedir_s0 = dir_ck4_180
  let edgedir_s1 = dir_ck4_270
  let edgedir_s2 = dir_ck4_0
  let edgedir_s3 = dir_ck4_90
  let edgecount_d4 = count_ck2q
  let edgecount_d5 = count_ck2q
  let edgecount_d6 = count_ck2q
  let edgecount_d7 = count_ck2q
  let edgecount_held6 = count_ck2i
  let edgecount_held7 = count_ck2i
  let edgecount_s0 = count_ck4_180
  let edgecount_s1 = count_ck4_270
  let edgecount_s2 = count_ck4_0
  let edgecount_s3 = count_ck4_90
  let want_d4 = -1
  let want_d5 = -1
  let want_d6 = -1
  let want_d7 = -1
  let want_held6 = 1
  let want_held7 = 1
  let want_s0 = -1
  let want_s1 = -1
  let want_s2 = -1
  let want_s3 = -1
  let group_d4 = 0
  let group_d5 = 0
  let group_d6 = 0
  let group_d7 = 0
  let group_held6 = 0
  let group_held7 = 0
  let group_s0 = 1
  let group_s1 = 1
  let group_s2 = 1
  let group_s3 = 1

  * SETUP AND HOLD
  * Setup is the time from the last move of the data to the closing edge, hold the time from that edge to
  * the next move, both at the half-supply crossings.
  foreach net d4 d5 d6 d7 held6 held7 s0 s1 s2 s3
    let data = cross_$net
    let data_count = count_$net
    let edges = edge_$net
    let edge_dir = edgedir_$net
    let edge_count = edgecount_$net
    let want = want_$net
    let setup = 1
    let hold = 1
    let k = 0
    while k lt edge_count
      let e = edges[k]
      if edge_dir[k] eq want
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
                if e - before lt setup
                  let setup = e - before
                end
                if after - e lt hold
                  let hold = after - e
                end
                let slack_pairs = slack_pairs + 1
              end
            end
          end
        end
      end
      let k = k + 1
    end
    if setup ge 1
      echo "no capture edge found for $net"
      let order_all = 0
    end
    if setup lt run_setup
      let run_setup = setup
    end
    if hold lt run_hold
      let run_hold = hold
    end
    if group_$net eq 1
      if setup lt retime_setup
        let retime_setup = setup
      end
      if hold lt retime_hold
        let retime_hold = hold
      end
    else
      if setup lt ser_setup
        let ser_setup = setup
      end
      if hold lt ser_hold
        let ser_hold = hold
      end
    end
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
  let run_setup = floor(run_setup / 1p * 10 + 0.5) / 10
  let run_hold = floor(run_hold / 1p * 10 + 0.5) / 10
  if run eq 1
    let energy = floor(supply[0] * chain_charge / samples * 62.5p / 1p * 1e4 + 0.5) / 1e4
    let phase_energy = floor(supply[0] * phase_charge / samples * 62.5p / 1p * 1e4 + 0.5) / 1e4
    let d0_delay = floor((offset + 0.5 * ui) / 1p * 10 + 0.5) / 10
    echo "launch_early_ps = $&launch_ps"
    echo "energy_pj_per_bit = $&energy"
    echo "phase_driver_energy_pj_per_bit = $&phase_energy"
    echo "d0_delay_ps = $&d0_delay"
    echo "setup_slack_early_ps = $&run_setup"
    echo "hold_slack_early_ps = $&run_hold"
  else
    echo "launch_late_ps = $&launch_ps"
    echo "setup_slack_late_ps = $&run_setup"
    echo "hold_slack_late_ps = $&run_hold"
  end
  if errors gt 0
    echo "run $&run has $&errors wrong bits of $&checked"
  end
end

* FIGURES OF BOTH RUNS
let setup_slack = ser_setup
if retime_setup lt setup_slack
  let setup_slack = retime_setup
end
let hold_slack = ser_hold
if retime_hold lt hold_slack
  let hold_slack = retime_hold
end
let ser_setup = floor(ser_setup / 1p * 10 + 0.5) / 10
let ser_hold = floor(ser_hold / 1p * 10 + 0.5) / 10
let retime_setup = floor(retime_setup / 1p * 10 + 0.5) / 10
let retime_hold = floor(retime_hold / 1p * 10 + 0.5) / 10
let setup_slack = floor(setup_slack / 1p * 10 + 0.5) / 10
let hold_slack = floor(hold_slack / 1p * 10 + 0.5) / 10
echo "order_ok = $&order_all"
echo "bits_checked = $&bits_all"
if failed_runs gt 0
  quit
end
echo "ser_setup_slack_ps = $&ser_setup"
echo "ser_hold_slack_ps = $&ser_hold"
echo "retime_setup_slack_ps = $&retime_setup"
echo "retime_hold_slack_ps = $&retime_hold"
echo "setup_slack_ps = $&setup_slack"
echo "hold_slack_ps = $&hold_slack"
.endc

.end
