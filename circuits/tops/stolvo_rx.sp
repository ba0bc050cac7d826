.subckt stolvo_rx rx_pad rxclk_pad
+ ref_a0 ref_a1 ref_a2 ref_a3 ref_a4 ref_a5 ref_b0 ref_b1 ref_b2 ref_b3 ref_b4 ref_b5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49
+ trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
+ trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ div_rst rx_d0 rx_d1 rx_d2 rx_d3 rx_d4 rx_d5 rx_d6 rx_d7 rx_ck2 rx_ck1 vdd_rx vdd_clk_rx vss

* FORWARDED CLOCK PATH
* This bit's delay_trim sits at tap16, the far end of the spine.
xclkrx rxclk_pad ckr vdd_clk_rx vss clock_rx
xspine ckr spine0 spine1 spine2 spine3 spine4 spine5 spine6 spine7 spine8 spine9 spine10 spine11 spine12 spine13 spine14 spine15 ckb vdd_clk_rx vss clock_spine
xtrim ckb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49
+ trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
+ trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ ckt vdd_rx vss delay_trim
xbuf ckt ckp ckn vdd_rx vss clock_buf
xdiv ckp ckn div_rst c4m c4mb c4s c4sb rx_ck2 c2b rx_ck1 c1b vdd_rx vss clkdiv_rx

* TRIM INPUTS OF THE OTHER SIXTEEN BITS
* Each spine tap carries the input stage of one more delay_trim, as the pass gate and split
* inverter of that block load it. The spine buffers every tap, so these loads set its energy
* and leave this bit's edges at tap16 alone. They sit on vdd_clk_rx, which the energy counts at
* one sixteenth, so the other bits' trims are not counted as this bit's.
Nload0_pass_n spine0 vdd_clk_rx load0_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload0_pass_p spine0 vss load0_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload0_inv_p load0_b spine0 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload0_inv_n load0_b spine0 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload1_pass_n spine1 vdd_clk_rx load1_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload1_pass_p spine1 vss load1_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload1_inv_p load1_b spine1 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload1_inv_n load1_b spine1 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload2_pass_n spine2 vdd_clk_rx load2_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload2_pass_p spine2 vss load2_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload2_inv_p load2_b spine2 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload2_inv_n load2_b spine2 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload3_pass_n spine3 vdd_clk_rx load3_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload3_pass_p spine3 vss load3_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload3_inv_p load3_b spine3 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload3_inv_n load3_b spine3 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload4_pass_n spine4 vdd_clk_rx load4_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload4_pass_p spine4 vss load4_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload4_inv_p load4_b spine4 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload4_inv_n load4_b spine4 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload5_pass_n spine5 vdd_clk_rx load5_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload5_pass_p spine5 vss load5_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload5_inv_p load5_b spine5 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload5_inv_n load5_b spine5 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload6_pass_n spine6 vdd_clk_rx load6_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload6_pass_p spine6 vss load6_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload6_inv_p load6_b spine6 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload6_inv_n load6_b spine6 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload7_pass_n spine7 vdd_clk_rx load7_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload7_pass_p spine7 vss load7_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload7_inv_p load7_b spine7 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload7_inv_n load7_b spine7 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload8_pass_n spine8 vdd_clk_rx load8_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload8_pass_p spine8 vss load8_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload8_inv_p load8_b spine8 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload8_inv_n load8_b spine8 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload9_pass_n spine9 vdd_clk_rx load9_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload9_pass_p spine9 vss load9_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload9_inv_p load9_b spine9 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload9_inv_n load9_b spine9 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload10_pass_n spine10 vdd_clk_rx load10_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload10_pass_p spine10 vss load10_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload10_inv_p load10_b spine10 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload10_inv_n load10_b spine10 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload11_pass_n spine11 vdd_clk_rx load11_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload11_pass_p spine11 vss load11_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload11_inv_p load11_b spine11 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload11_inv_n load11_b spine11 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload12_pass_n spine12 vdd_clk_rx load12_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload12_pass_p spine12 vss load12_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload12_inv_p load12_b spine12 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload12_inv_n load12_b spine12 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload13_pass_n spine13 vdd_clk_rx load13_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload13_pass_p spine13 vss load13_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload13_inv_p load13_b spine13 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload13_inv_n load13_b spine13 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload14_pass_n spine14 vdd_clk_rx load14_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload14_pass_p spine14 vss load14_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload14_inv_p load14_b spine14 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload14_inv_n load14_b spine14 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload15_pass_n spine15 vdd_clk_rx load15_a vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload15_pass_p spine15 vss load15_a vdd_clk_rx pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ as in delay_trim
Nload15_inv_p load15_b spine15 vdd_clk_rx vdd_clk_rx pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim
Nload15_inv_n load15_b spine15 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ as in delay_trim

* REFERENCES
xref ref_a0 ref_a1 ref_a2 ref_a3 ref_a4 ref_a5 ref_b0 ref_b1 ref_b2 ref_b3 ref_b4 ref_b5
+ ref_a ref_b vdd_rx vss ref_ladder

* SLICERS
xsla ckp rx_pad ref_a qa qab vdd_rx vss slicer
xslb ckn rx_pad ref_b qb qbb vdd_rx vss slicer

* DESERIALISERS
xdesa qa c4m c4mb rx_ck2 c2b rx_d0 rx_d2 rx_d4 rx_d6 vdd_rx vss deser1to4
xdesb qb c4s c4sb rx_ck2 c2b rx_d1 rx_d3 rx_d5 rx_d7 vdd_rx vss deser1to4

* WIRE LOADS
cw_rx_pad rx_pad vss {3f*cap_scale*wire_scale}
cw_ckp ckp vss {3f*cap_scale*wire_scale}
cw_ckn ckn vss {3f*cap_scale*wire_scale}
cw_ref_a ref_a vss {2f*cap_scale*wire_scale}
cw_ref_b ref_b vss {2f*cap_scale*wire_scale}
cw_ckr ckr vss {2f*cap_scale*wire_scale}
cw_ckt ckt vss {0.15f*cap_scale*wire_scale}
cw_c4m c4m vss {2f*cap_scale*wire_scale}
cw_c4mb c4mb vss {2f*cap_scale*wire_scale}
cw_c4s c4s vss {2f*cap_scale*wire_scale}
cw_c4sb c4sb vss {2f*cap_scale*wire_scale}
cw_c2b c2b vss {0.15f*cap_scale*wire_scale}
cw_c1b c1b vss {0.15f*cap_scale*wire_scale}
cw_qa qa vss {0.15f*cap_scale*wire_scale}
cw_qab qab vss {0.15f*cap_scale*wire_scale}
cw_qb qb vss {0.15f*cap_scale*wire_scale}
cw_qbb qbb vss {0.15f*cap_scale*wire_scale}

* PADS AND ESD
cpad_rx rx_pad vss {120f*cap_scale}
cpad_rxclk rxclk_pad vss {120f*cap_scale}
.ends stolvo_rx
