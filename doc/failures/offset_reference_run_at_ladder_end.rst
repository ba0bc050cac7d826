Reference runs cut by the end of the ladder
===========================================

What failed
-----------

On the offset testbench at tt the worst residual offset after the reference
search is 22.4 mV, against the 15 mV of the specification. Four slicers of the
64 are beyond 14 mV (seed 32 slicer A +22.4 mV, seed 2 A -17.9 mV, seed 15 A
-15.7 mV, seed 31 B +14.6 mV). At ss the worst is 11.9 mV.

Cause
-----

The reference search keeps the middle of each slicer's longest clean run of
reference codes. At tt the worst-case eye spans 29 to 309 mV at the trained
trim, and the ladder spans 6 to 403 mV without mismatch. With mismatch the
ladder current has a spread of 19 percent (one sigma) over the 32 seeds,
because the mirror's 4-fin and 8-fin lvt devices run at low overdrive, so the
step lies between 4.5 and 8.6 mV and the top code between 288 and 553 mV. The slicer offsets have a sigma of 23 mV and
reach 60 mV. A slicer whose threshold reaches the eye at code 0 or still lies
inside it at code 63 sees a clean run cut by the end of the ladder, and the
middle of that run lies off the eye centre by up to half the part cut away.

Every residual above 9.2 mV at tt belongs to one of the 14 slicers whose
worst-case clean run touches code 0 or 63, for example seed 32 slicer A with
+59.5 mV of offset, whose clean run is codes 0 to 49. At ss the eye is 95 to
242 mV, no run touches an end, and the residuals come from the reference step
and from the search seeing the eye of 16-word windows rather than the worst
case.

Fix
---

Not fixed. The bench and the limit stand, and the row stays open. Any one of
these would remove the cause, and the offset testbench shows which is enough:

- In the reference search, a run that touches code 0 or 63 is not centred on
  its middle. Both slicers share the ladder and see the same eye height, so a
  cut run can be centred on its inner edge and the length of the other
  slicer's run when that one is whole.
- A ladder mirror with less mismatch (more fins and more overdrive), so that the
  ladder span stays within a few percent of its design.
- A slicer with a smaller offset (a wider input pair and latch), so that fewer
  thresholds leave the ladder's range.
