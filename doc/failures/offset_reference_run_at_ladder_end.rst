Reference runs cut by the end of the ladder
===========================================

What failed
-----------

On the offset testbench at tt the worst residual offset after the reference
search is 23.4 mV, against the 15 mV of the specification. Six slicers of the
64 are beyond 15 mV (seed 2 slicer A -23.4 mV, seed 27 A -18.5 mV and B
-17.2 mV, seed 32 A +16.5 mV, seeds 24 and 15 A -15.4 mV). At ff the worst is
98.9 mV. At ss and ss_cold the worst is 11.2 and 11.1 mV.

Cause
-----

The reference search keeps the middle of each slicer's longest clean run of
reference codes. At tt the worst-case eye spans 29 to 320 mV at the trained
trim, and the ladder spans 6 to 403 mV without mismatch. With mismatch the
ladder current has a spread of 19 percent (one sigma) over the 32 seeds,
because the mirror's 4-fin and 8-fin lvt devices run at low overdrive, so the
step lies between 4.5 and 8.6 mV and the top code between 288 and 553 mV. The
slicer offsets have a sigma of 22 mV at tt and reach 60 mV. A slicer whose threshold reaches the eye at code 0 or still lies
inside it at code 63 sees a clean run cut by the end of the ladder, and the
middle of that run lies off the eye centre by up to half the part cut away.

Every residual above 5.9 mV at tt belongs to one of the 17 slicers whose
worst-case clean run touches code 0 or 63, for example seed 2 slicer A with
-59.5 mV of offset, whose clean run is codes 17 to 63, or seed 32 slicer A with
+58.5 mV, whose clean run is codes 0 to 52. At ff the ladder tops out at
350 mV without mismatch while the worst-case eye reaches 406 mV, so most runs
are cut at code 63 even without offset. At ss no run touches an end, and the
residuals come from the reference step of 6 to 8 mV and from the 16-word
windows of the search.

Fix
---

Two changes, made together and reviewed before they were built (design review,
D1 to D5):

- The ladder is a divider of vdd_rx without the mirror. Tap 63 sits at 0.68 of
  the supply (476 mV at tt, 452 mV at ss and ss_cold, 500 mV at ff), above every
  eye top plus the largest negative offset, and code 0 selects vss. The taps no
  longer follow res_scale, and the ideal resistors carry no mismatch.
- The reference search waits until both sweeps have measured every code. A run
  that touches one end of the ladder and is shorter than the other slicer's is
  centred half the longer run from its inner edge, because both slicers see the
  same eye height in codes.

With the clock buffer of that time, the offset testbench at commit ``8fa5ec9``
gave a worst residual of 7.4 mV at tt, 11.9 mV at ss, 12.1 mV at ss_cold and
8.4 mV at ff (schematic offsets and taps, logic on the model of each corner).
With both runs cut the longer run is only a lower bound of the eye height. That
needs both offsets of one lane above about 60 mV, and none of the 32 seeds has
such a pair.
