rxclock deck overrode the corner's temperature
==============================================

What failed
-----------

The rxclock deck carried its own tt header: the tt model file, ``.temp 25``
and a ``.param`` line with the tt supply and passives. Run by hand, the header
was edited for each corner. Run through the sign-off tool at any other corner,
the tool dropped the model file and set the corner's parameters again after the
deck, but the deck's ``.temp 25`` came after the tool's own ``.temp``, and
ngspice uses the last one. Every such run would have simulated the corner's
models and passives at 25 C.

Cause
-----

The deck was written for hand runs before it was run through the tool, and of
the three header lines only ``.temp`` is not restated by the tool after the
deck.

Fix
---

The deck now carries no corner, like the other block decks. It is run behind a
corner header or through the sign-off tool. At tt the tool's header holds the
same model file, temperature and parameters that the deck held, so the
recorded tt run is unchanged. The runs at the crossed corners (Crossed corners)
are the first through the tool, and each run deck holds a single ``.temp``.
