Line charged high after a long run of ones
==========================================

The first driver had no path from the pad to ground other than the
pull-down. At ss, after 200 ns of ones, the far end of the unterminated line
had charged to 635 mV, against 537 mV after 2 ns. The source follower does
not stop at VDD less a threshold. It keeps delivering subthreshold current,
and at 105 C that current is large enough to keep charging the line and pads
for hundreds of nanoseconds. The 0 that followed the run then crossed 0.2 V
at the far end 8.6 ps later than the 0 after the nine ones of PRBS9.

A 10 kohm resistor (times res_scale) from the pad to vss was added inside
driver_nn. It draws about 40 uA at the settled level, and the follower
balances that current near 0.5 V, close to the level it reaches within a few
nanoseconds. After 200 ns of ones the far end now sits at 496 mV and the
extra delay is 1.5 ps. The bleed costs 0.00045 pJ/bit at tt.

The figures come from the schematic, in runs of the driver testbench at ss
with 200 ns of ones.
