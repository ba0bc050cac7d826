Late 2 GHz clocks from clkdiv_tx
================================

What failed
-----------

In the first clkdiv_tx, ``ck2i`` rose 46 ps after ``ck4`` at tt and ``ck2q``
52 ps after ``ck4b``. With the byte launched 150 ps after ``ck2i``, stream 0
changed only 12.6 ps before its retiming latch closed at tt. A second version
took ``ck2i`` and ``ck2q`` straight from the NOR gates of the loop to cut a
stage, but those gates then drove the whole clock load, and at ss the 2 GHz
edges took about 50 ps from 20 to 80 percent. The stream multiplexers of
ser8to4 switched late, and at ss 12 of 64 bits came out wrong in each run,
all of them bits 4 and 6 of a byte.

A third version passed at every corner, but at ss the 2 GHz clocks still came
about 50 ps after the ``ck4`` edges, and stream 0 changed only 40 ps before its
retiming latch closed. Design-review finding 6 counts on at least 60 ps.

Cause
-----

In the first version the master took its input through a one-fin pass gate
from the storage node of the slave, which only a one-fin keeper holds while
the master is open. In the second the clock load sat on the loop. In the third
each clock was four gates from the ``ck4`` edge, because the reset NOR of each
latch sat between the storage node and the output buffers.

Fix
---

The reset moved off the forward path. A small PMOS on each storage node and a
NAND on the slave input hold the loop in its reset state, and the output
inverters are driven straight from the storage nodes, so each 2 GHz clock is
two gates from its ``ck4`` edge. The master input is a three-fin clocked
inverter driven by ``ck2i``, and the outputs are six-fin inverters. In a
schematic run of the txchain deck at ss, ``ck2i`` now rises 38 ps after
``ck4_0`` and ``ck2q`` 38 ps after it falls, and stream 0 changes 62 ps before
its retiming latch closes when the byte is launched early. The worst stream
in ``signoff sim signoff/stolvo.toml txchain --corner ss`` still has only
50.6 ps, so the 60 ps margin is not yet met everywhere.
