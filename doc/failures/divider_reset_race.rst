Divider reset released into a race
===================================

What failed
-----------

In the first clkdiv_rx the first rise of ``c4m`` came about 16 ps after a
rising edge of ``ckp`` at ss, instead of on a falling edge. The start phase of
the divider then depended on how far a weak keeper had got when the reset was
released, which is the case the reset was added to remove.

Cause
-----

Every latch forced its output low through a NAND with the active-low reset, but
the master of the first stage kept sampling its input while transparent. Its
input is the inverted slave output, which is high during reset, so the master
stored a 1. When ``ckp`` rose the master turned opaque, and its one-fin keeper
started to pull the stored node down to match the forced output. The retimed
release came about 15 ps later, before the node had fallen, and the master
output rose at once.

Fix
---

The master input of the first stage now comes from a NOR of the slave output
and the reset, so the master stores a 0 during reset in both clock phases.
After the release, which always falls while ``ckp`` is high, ``c4m`` first rises
on the next falling edge of ``ckp``. The rxclock bench prints the delay from
that falling edge to the first rise of ``c4m``, which must equal the steady
delay from ``ckp`` falling to ``c4m``.
