Aggressor offset read one UI off at a whole-bit lead
====================================================

What failed
-----------

With the corner data made on the cells of the third spacing attempt, the unit
test that starts the lane's aggressor sources for a model offset of 0 read the
offset back as 62.5 ps, one whole UI, from the link model (clean-clone CI run
of commit 6775aa4, which stopped in the unit tests).

Cause
-----

The link model splits the neighbours' lead over the victim into whole bits and
an offset within one UI with a floor. The lead is the difference of two
boundaries of about 5 ns, so a lead of exactly 16 UI came back a rounding error
short, and the floor gave 17 bits with an offset of a whole UI less that error.
Both describe the same boundary, but the offset left its range of 0 to one UI
in all but name, and the stored corner data of the earlier cells had rounded
the other way.

Fix
---

A lead within 1e-21 s of a whole number of UI is taken as that number of bits
with no offset. Unit tests cover a lead one rounding error either side of a
whole bit and a lead 0.01 ps either side, which keeps its offset.
