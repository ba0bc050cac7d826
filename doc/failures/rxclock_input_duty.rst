Bench input high time moved the slicer-clock spacing
====================================================

What failed
-----------

The ``rxclock`` testbench drove the trim through two four-fin lvt inverters from
a source whose high time was half a period. At ss the trim input was high for
only 57.9 ps, and every spacing of ``ckp`` and ``ckn`` measured with it was
4.6 ps short, whatever the blocks did.

Cause
-----

The spacing of the two slicer clocks follows the high time of the trim input
one to one. Two small inverters with slow edges at ss pass the rising and
falling edges with different delays.

Fix
---

The trim input now comes from a copy of the ``clock_rx`` output stage, driven by
15 ps edges, and carries 2 fF of wire. Its high time is 61.9 ps at ss and
62.3 to 62.6 ps at the other corners, and the testbench prints it beside each
spacing.
