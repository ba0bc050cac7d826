High time of the forwarded clock spread by mismatch in clock_rx
===============================================================

What failed
-----------

The spacing of the two slicer clocks follows the high time of the clock that
``clock_rx`` and the spine hand to all 17 bits of the slice. With two-fin lvt
devices in the biased inverter and the first restoring stage, and the stated
mismatch on ``clock_rx`` and the spine, the high time of this bit's spine tap
spread with a sigma of 1.57 ps at tt and 2.81 ps at ss_cold, from -5.55 to
+7.04 ps at ss_cold. These are hand-built runs of 33 copies of ``clock_rx`` and
the spine from the offset bench's functions, driven by the replayed clock line,
before the fix of the settling of ``clock_rx`` in that bench (schematic). The
shared part may spread by about 0.6 ps at most, because no bit may trim it.

Cause
-----

The pad swings 0.37 V at tt and 0.26 V at ss_cold with edges shaped by the line,
so ``bias`` crosses the switching point at only about 13 mV/ps at tt. A
threshold shift in the biased inverter or in the stage after it moves that
stage's switching point, and the rising and falling edges cross it one earlier
and one later. Two fins give a threshold sigma of 17.7 mV.

Fix
---

The biased inverter and the first restoring stage are now 128-fin slvt, the
second 96-fin, with a 200 fF coupling capacitor and 3 kohm of feedback. The
spread falls with the root of the fin count and with the overdrive, and width
costs little in a block counted at one sixteenth. In the same hand-built runs,
24-fin and 64-fin first stages gave a sigma of 0.24 and 0.12 ps at tt. In the
settling runs of the offset testbench, where each seed's ``clock_rx`` drives
2 fF, 64-fin first stages moved the high time by up to 0.70 ps at ss_cold
(sigma 0.27 ps, a run of that size that was not committed) and the committed
128-fin stages by 0.23 to 0.56 ps at worst over the four corners (sigma
0.22 ps at ss_cold, runs ``v6_CORNER``). With the spine, the shared part still
reaches 0.68 to 1.32 ps, most of it from the spine, as the offset testbench's
results show.
