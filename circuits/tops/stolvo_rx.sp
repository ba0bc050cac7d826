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
xclkrx rxclk_pad ckr vdd_clk_rx vss clock_rx
xtrim ckr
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
