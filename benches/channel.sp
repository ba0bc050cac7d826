Stolvo channel insertion loss at 8 GHz
.include $ROOT/benches/channel_lines.sp

* PORTS
* The 50 ohm port terminations are reference impedances, so they do not follow res_scale.
Vsource source 0 dc 0 ac 1
Rsource source in 50
Xline in out line2mm
Rload out 0 50

.control
ac lin 400 50meg 20g
let loss = -db(2*v(out)/v(source))
meas ac loss_8g_db find loss at=8e9
.endc

.end
