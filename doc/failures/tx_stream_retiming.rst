TX streams changing at their retiming edge
==========================================

What failed
-----------

The first transistor lane at ss with doubled wire loads sent 4 wrong bits in
308, all on stream 2, each a 0 that arrived as a full 1. The previous txchain
deck showed the same fault at that corner: in
``signoff sim signoff/stolvo.toml txchain --corner ss --at wire_scale=2`` on the
schematic, 17 of 128 bits came out wrong and the worst stream changed 26.4 ps
before its retiming latch closed, against 50.6 ps with nominal loads.

A second fault showed once the TX top was driven as the lane now drives it, with
``tx_d`` launched 100 ps after the simulated ``tx_ck2``. In a schematic run of
the TX top at ss with nominal loads, ``d0`` passed straight through ser8to4 and
reached stream 0 0.2 ps after its retiming edge, and 4 of 68 bits came out
wrong.

Cause
-----

Streams 0 and 2 change on their own 2 GHz edge, which comes one divider delay
after a quarter-rate edge, and must settle before the retiming latch closes 125 ps
after that quarter-rate edge. The divider outputs were six-fin inverters driven
through a one-fin NAND and a three-fin pass gate, and each stream passed a
clocked inverter and an output inverter. At ss with doubled wire loads the 2 GHz
edges took 35 ps from 20 to 80 percent, and the divider and stream delay together
used up the 125 ps.

The first four bits of a byte went through ser8to4 without a latch, so ``d0`` had
to reach stream 0 before the retiming edge one ck4 period after the launching
edge of ``ck4_0``. With the byte launched 100 ps after ``tx_ck2``, which itself
trails ``ck2i`` by 30 to 40 ps at the slow corners, that left no time at ss.

Fix
---

- Every bit of the byte is now caught by a latch that closes as ``ck2q`` falls,
  in the middle of the byte, and the streams show only latch outputs. Each stream
  then changes on its own I or Q edge and at no other time. ``d0`` leaves on the
  second ``ck4_0`` window after the launching edge, one ck4 period (4 UI) later
  than before, and the serial order is unchanged.
- Each stream is a pair of clocked inverters straight onto the stream net, fed
  from the storage nodes of the latches, so it moves one gate after its clock.
  The inverters of streams 0 and 2 have three-fin PMOS and two-fin NMOS devices,
  and those of streams 1 and 3, which have more than 85 ps to spare, one fin.
- The divider outputs are ten-fin inverters, the pass gate six fins, the NAND
  before it three and six fins, and the master input six fins.

In schematic runs of the txchain deck every bit comes out in order at tt, ss,
ss_cold and ff with nominal and doubled wire loads, and the worst stream changes
64.6 ps from its retiming edge at ss with doubled wire loads. The chain takes
about 0.0006 pJ/bit more at ss. The figures of every corner are in the TX
serialiser chain document, section Results.
