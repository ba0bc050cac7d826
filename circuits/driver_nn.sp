.subckt driver_nn up dn pad vdd vss

* OUTPUT STAGE
Npull_up vdd up source vss nmos_lvt l=20n nfin=400 asej=2.916e-13 adej=2.916e-13 psej=2.16e-05 pdej=2.16e-05 $ a lone 1 after a run of zeros crosses slicer A's reference early enough for the eye width at ss
Npull_down source dn vss vss nmos_lvt l=20n nfin=400 asej=2.916e-13 adej=2.916e-13 psej=2.16e-05 pdej=2.16e-05 $ widened with the follower, whose faster rise left the falling edge setting the eye width at ss; about 16 ohm on at ss_cold

* SOURCE MATCH
Rseries source pad {25*res_scale} $ with the pull-down on, about the line impedance

* BLEED
* The bleed holds a long run of ones near 0.5 V at the pad. Without it the follower keeps charging
* the unterminated line by subthreshold current, and the next 0 reaches 0.2 V about 9 ps late at ss.
Rbleed pad vss {10k*res_scale} $ about 40 uA at the settled high level

* WIRE LOADS
Cw_source source vss {0.15f*cap_scale*wire_scale}

.ends driver_nn
