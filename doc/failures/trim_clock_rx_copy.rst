Trim bench driven by a stale copy of the clock_rx output stage
==============================================================

What failed
-----------

The trim bench stands two inverters in for ``clock_rx``, because its coupled
input needs a line and a settled self-bias. They were typed into the bench as
a four-fin lvt inverter and a ten over eight-fin lvt output stage, the sizes of
the first ``clock_rx``. ``clock_rx`` has since grown twice, and its output stage
now has an 80 over 192-fin slvt pair for the 126 fins of the spine's first
stage. The copy drove those 126 fins with a slow edge, so the bench no longer
swept the trim behind the edge that the slice gives it. The rows still held.

Cause
-----

The bench held its own sizes instead of reading them from the cell, so a
change of ``clock_rx`` did not reach it.

Fix
---

The bench now reads the four devices of the ``clock_rx`` second and third
stages from the netlist and places them on its bench supply, and the trim bench
lists ``clock_rx`` among its cells. A missing or unread device fails the bench.
On the cells of the third spacing attempt the largest step and the range moved
from 1.385 to 1.457 ps and 90.88 to 90.32 ps at ss, 1.220 to 1.221 ps and
74.45 to 74.32 ps at ss_cold, and 1.215 to 1.202 ps and 62.57 to 62.67 ps at ff
(trim bench runs ``b3_trim_CORNER`` with the old copy and ``c_trim_CORNER``
with the copy read from the netlist, schematic).
