RX divider released before the forwarded clock ran
===================================================

What failed
-----------

The first lane at ss with the earlier timeline released the RX divider at
1.023 ns, the first instant after 0.9 ns with the trained word phase. The
release check found 186.3 ps to the ``ckp`` edge before it and 154.7 ps to the
``ckn`` edge after it, where the model puts it between two edges one UI apart,
and the lane stopped.

Cause
-----

The model places sample k at the ``ck8`` edge k UI after the first one plus the
clock path delay of the block runs, which measure that delay once the clock has
settled. In the lane, ``clock_rx`` starts from its preset self-bias and the first
``ck8`` pulses die in it: at ss ``ckp`` and ``ckn`` toggled twice near 0.2 ns and
then from about 1.2 ns on, within 10 ps of the model's instants from the first
edge and within 3 ps from 1.36 ns. At tt they ran from about 0.75 ns.

Fix
---

The RX divider is released at the first instant after 1.5 ns with the trained
word phase, as the lane did before. The phase puts that instant near 2 ns at
tt and ss, so the lane still compares from the first PRBS9 word, with the same
plan and stop as a release after 0.9 ns gives at tt.
