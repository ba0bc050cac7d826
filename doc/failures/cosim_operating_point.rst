Operating point with the logic in the deck
==========================================

What failed
-----------

The lane deck stopped before its first time step. Gmin stepping, source stepping
and the transient operating point all failed, and the last node voltages were
NaN, even with every block replaced by its behavioural stand-in. The same TX
deck with its byte tied to constants ran, and so did the logic alone.

Cause
-----

The operating point does not converge once the d_cosim instance sits in a loop
with transistor blocks. The TX divider clocks the logic, and the logic drives the
serialiser through kit buffers, so the analog and event-driven solvers chase each
other at time zero.

Fix
---

The lane starts from power-up with ``uic``. Every node starts at 0 V with the
supplies on, and both dividers are held in reset until 1.19 ns. The lane already
leaves 6 ns for start-up before it compares any bit.
