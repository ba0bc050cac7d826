# CLOCKS AND PORTS OF stolvo_logic (ps, fF)

# PORT TIMING BY CORNER
# From the deserialiser and TX chain benches on the schematic: rx_d changes rx_d_first to
# rx_d_last after rx_ck2 rises, each ck1 edge lags the ck2 edge that makes it by ck1_lag, and
# ser8to4 takes tx_d from 0 to tx_d_window after tx_ck2 rises. The timing runs set
# ::stolvo_corner; inside the flow the envelope of ss and ff serves.
set port_timing {
  ss {rx_d_first 40.2 rx_d_last 54.1 rx_ck1_lag_min 32.6 rx_ck1_lag_max 40.2 tx_ck1_lag_min 46.7 tx_ck1_lag_max 54.0 tx_d_window 250}
  tt {rx_d_first 27.1 rx_d_last 36.4 rx_ck1_lag_min 22.2 rx_ck1_lag_max 29.0 tx_ck1_lag_min 29.4 tx_ck1_lag_max 35.1 tx_d_window 250}
  ff {rx_d_first 19.3 rx_d_last 26.4 rx_ck1_lag_min 16.3 rx_ck1_lag_max 22.1 tx_ck1_lag_min 19.9 tx_ck1_lag_max 24.2 tx_d_window 250}
}
if {[info exists ::stolvo_corner]} {
  set timing [dict get $port_timing $::stolvo_corner]
} else {
  set timing {}
  foreach key {rx_d_first rx_ck1_lag_min tx_ck1_lag_min tx_d_window} {
    dict set timing $key [::tcl::mathfunc::min {*}[lmap corner {ss ff} {dict get $port_timing $corner $key}]]
  }
  foreach key {rx_d_last rx_ck1_lag_max tx_ck1_lag_max} {
    dict set timing $key [::tcl::mathfunc::max {*}[lmap corner {ss ff} {dict get $port_timing $corner $key}]]
  }
}

# CLOCKS
# Each ck1 is its divider's output, made from the ck2 edge before it.
create_clock -name tx_ck2 -period 500 [get_ports tx_ck2]
create_clock -name tx_ck1 -period 1000 [get_ports tx_ck1]
create_clock -name rx_ck2 -period 500 [get_ports rx_ck2]
create_clock -name rx_ck1 -period 1000 [get_ports rx_ck1]
set_clock_latency -source -early [dict get $timing tx_ck1_lag_min] [get_clocks tx_ck1]
set_clock_latency -source -late [dict get $timing tx_ck1_lag_max] [get_clocks tx_ck1]
set_clock_latency -source -early [dict get $timing rx_ck1_lag_min] [get_clocks rx_ck1]
set_clock_latency -source -late [dict get $timing rx_ck1_lag_max] [get_clocks rx_ck1]

# The TX and RX dies run from one forwarded clock with an unknown phase between them, and every
# signal that crosses leaves a flop into a two-flop synchroniser.
set_clock_groups -asynchronous -group {tx_ck2 tx_ck1} -group {rx_ck2 rx_ck1}

# DATA PORTS
set_input_delay -clock rx_ck2 -max [dict get $timing rx_d_last] [get_ports {rx_d[*]}]
set_input_delay -clock rx_ck2 -min [dict get $timing rx_d_first] [get_ports {rx_d[*]}]
set_output_delay -clock tx_ck2 -max [expr {500 - [dict get $timing tx_d_window]}] [get_ports {tx_d[*]}]
set_output_delay -clock tx_ck2 -min 0 [get_ports {tx_d[*]}]

# WORD HAND-OVER
# word_transfer loads the word only at the rx_ck2 edge where rx_ck1 falls, half a word period
# from the rx_ck1 edges that read it, so the hold check moves one rx_ck2 period later. These
# are the only paths from rx_ck2 to rx_ck1.
set_multicycle_path -hold 1 -from [get_clocks rx_ck2] -to [get_clocks rx_ck1]

# CONTROL PORTS
# Resets, registers and codes come from and go to flops of the slice on the same 1 GHz clocks,
# a tenth of a word period each side. rx_rst also reaches des8to16's falling-edge capture half
# a 2 GHz period after rx_ck1 rises.
set_input_delay -clock tx_ck1 100 [get_ports tx_rst]
set_input_delay -clock rx_ck1 100 [get_ports {rx_rst reg_addr[*] reg_we reg_wdata[*]}]
set_output_delay -clock tx_ck1 100 [get_ports rx_div_rst]
set_output_delay -clock rx_ck1 100 [get_ports {rx_word[*] rx_word_valid trim[*] ref_a[*] ref_b[*] locked failed reg_rdata[*] step[*] slip[*]}]

# DERATE
# The flow repairs against the same 5 % derate that the timing runs apply.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT CONDITIONS
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]
