Two d_cosim instances in one run
================================

What failed
-----------

A loopback deck with ``lane_tx`` and ``lane_rx`` in two d_cosim instances
ended in a segmentation fault (exit code 139) at the start of the transient,
after the warning ``Duplicate value 1 in cm_irreversible()`` for the second
instance. Each wrapper ran alone without error.

Cause
-----

ngspice 45 on this machine does not survive a second d_cosim instance. The
same crash was seen with two instances of one small counter model, with two
Icarus models, with a copy of ``libvvp`` for the second instance, and with
Icarus and Verilator mixed.

Fix
---

The deck holds one d_cosim instance whose top module instantiates both
wrappers, with one input vector (the three bits of ``lane_tx`` above the ten
bits of ``lane_rx``) and one output vector (``tx_d`` above ``word``). The
loopback ran in this form with every received word matching.
