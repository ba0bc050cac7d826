.subckt stolvo_tx ck4_0 ck4_90 ck4_180 ck4_270 ck8 div_rst
+ tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7
+ tx_ck2 tx_ck1 tx_pad txclk_pad vdd_tx vdd_clk_tx vss

* CLOCK PIN BUFFERS
* The phases and ck8 are buffered on the slice's own supplies, so the energy of the clock pins and
* their wires is counted with the slice. ck8 passes an equal pair to keep the two lines matched.
xpin1_ck4_0 vss vdd_tx ck4_0 ck4_0_b INVx2_ASAP7_75t_R
xpin2_ck4_0 vss vdd_tx ck4_0_b ph0 INVx4_ASAP7_75t_R
xpin1_ck4_90 vss vdd_tx ck4_90 ck4_90_b INVx2_ASAP7_75t_R
xpin2_ck4_90 vss vdd_tx ck4_90_b ph90 INVx4_ASAP7_75t_R
xpin1_ck4_180 vss vdd_tx ck4_180 ck4_180_b INVx2_ASAP7_75t_R
xpin2_ck4_180 vss vdd_tx ck4_180_b ph180 INVx4_ASAP7_75t_R
xpin1_ck4_270 vss vdd_tx ck4_270 ck4_270_b INVx2_ASAP7_75t_R
xpin2_ck4_270 vss vdd_tx ck4_270_b ph270 INVx4_ASAP7_75t_R
xpin1_ck8 vss vdd_clk_tx ck8 ck8_b INVx2_ASAP7_75t_R
xpin2_ck8 vss vdd_clk_tx ck8_b ck8_in INVx4_ASAP7_75t_R

* DIVIDER
xdiv ph0 ph180 div_rst ck2i ck2ib ck2q ck2qb tx_ck1 ck1b vdd_tx vss clkdiv_tx

* SERIALISER
xser tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck2i ck2ib ck2q ck2qb
+ s0 s1 s2 s3 vdd_tx vss ser8to4
xmux s0 s1 s2 s3 ph0 ph90 ph180 ph270 serial vdd_tx vss mux4to1

* DATA DELAY
* Four two-fin inverters hold the stream back against the forwarded clock by about 18 ps at tt,
* so the trim trains near code 20 at tt in place of 59, and every code costs about 1.8 fJ per bit
* in delay_trim. They follow the mux output, which the blocks bench times against the ck4 phases.
Ndelay1_p serial_1 serial vdd_tx vdd_tx pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay1_n serial_1 serial vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay2_p serial_2 serial_1 vdd_tx vdd_tx pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay2_n serial_2 serial_1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay3_p serial_3 serial_2 vdd_tx vdd_tx pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay3_n serial_3 serial_2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, about 4.5 ps a stage at tt
Ndelay4_p serial_4 serial_3 vdd_tx vdd_tx pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the predriver's first stages, 5 fins of each type
Ndelay4_n serial_4 serial_3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the predriver's first stages, 5 fins of each type

* DATA DRIVER
xpre serial_4 up dn vdd_tx vss predriver
xdrv up dn tx_pad vdd_tx vss driver_nn

* FORWARDED CLOCK DRIVER
xpreclk ck8_in clk_up clk_dn vdd_clk_tx vss predriver
xdrvclk clk_up clk_dn txclk_pad vdd_clk_tx vss driver_nn

* LOGIC CLOCK
xbufck2a vss vdd_tx ck2i ck2i_logic_b INVx2_ASAP7_75t_R
xbufck2b vss vdd_tx ck2i_logic_b tx_ck2 INVx4_ASAP7_75t_R

* WIRE LOADS
cw_ph0 ph0 vss {2f*cap_scale*wire_scale}
cw_ph90 ph90 vss {2f*cap_scale*wire_scale}
cw_ph180 ph180 vss {2f*cap_scale*wire_scale}
cw_ph270 ph270 vss {2f*cap_scale*wire_scale}
cw_ck2i ck2i vss {2f*cap_scale*wire_scale}
cw_ck2ib ck2ib vss {2f*cap_scale*wire_scale}
cw_ck2q ck2q vss {2f*cap_scale*wire_scale}
cw_ck2qb ck2qb vss {2f*cap_scale*wire_scale}
cw_s0 s0 vss {0.15f*cap_scale*wire_scale}
cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
cw_s3 s3 vss {0.15f*cap_scale*wire_scale}
cw_serial serial vss {0.15f*cap_scale*wire_scale}
cw_serial_1 serial_1 vss {0.15f*cap_scale*wire_scale}
cw_serial_2 serial_2 vss {0.15f*cap_scale*wire_scale}
cw_serial_3 serial_3 vss {0.15f*cap_scale*wire_scale}
cw_serial_4 serial_4 vss {0.15f*cap_scale*wire_scale}
cw_up up vss {0.15f*cap_scale*wire_scale}
cw_dn dn vss {0.15f*cap_scale*wire_scale}
cw_clk_up clk_up vss {0.15f*cap_scale*wire_scale}
cw_clk_dn clk_dn vss {0.15f*cap_scale*wire_scale}
cw_ck4_0_b ck4_0_b vss {0.15f*cap_scale*wire_scale}
cw_ck4_90_b ck4_90_b vss {0.15f*cap_scale*wire_scale}
cw_ck4_180_b ck4_180_b vss {0.15f*cap_scale*wire_scale}
cw_ck4_270_b ck4_270_b vss {0.15f*cap_scale*wire_scale}
cw_ck8_b ck8_b vss {0.15f*cap_scale*wire_scale}
cw_ck8_in ck8_in vss {0.15f*cap_scale*wire_scale}
cw_ck2i_logic_b ck2i_logic_b vss {0.15f*cap_scale*wire_scale}
cw_ck1b ck1b vss {0.15f*cap_scale*wire_scale}
cw_tx_pad tx_pad vss {5f*cap_scale*wire_scale}
cw_txclk_pad txclk_pad vss {5f*cap_scale*wire_scale}

* PADS AND ESD
cpad_tx tx_pad vss {120f*cap_scale}
cpad_txclk txclk_pad vss {120f*cap_scale}
.ends stolvo_tx
