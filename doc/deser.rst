Deserialiser
============

Each slicer feeds its own ``deser1to4``, which turns the slicer's 8 Gb/s
decisions into four 2 Gb/s outputs. Deserialiser A takes slicer A (clocked on
``ckp`` rising) and captures on ``c4m``, the 4 GHz phase that toggles on the
falling edge of ``ckp``. Deserialiser B takes slicer B (clocked on ``ckn``
rising) and captures on ``c4s``, which toggles on the rising edge of ``ckp``.
Each capture edge therefore comes about one UI after its slicer fires, so the
slicer's regeneration time, which grows for small inputs, never decides which
bit is taken.

Structure
---------

Every stage is a static latch: a transmission gate into an inverter, a clocked
keeper, and an output inverter. All devices are lvt.

* Two flip-flops capture the slicer output, one on each edge of ``c4``. The
  even bit (rising edge) passes one more latch, transparent while ``c4`` is
  low, so both bits of a pair change just after the falling edge of ``c4``.
* Two flip-flops on the falling edge of ``c2`` hold the earlier pair.
* Four flip-flops on the rising edge of ``c2`` take the held pair and the
  current pair, so ``q0`` to ``q3`` change together and ``q0`` is the earliest.

The edges of ``c2`` follow the rising edges of ``c4s`` by about 40 ps. For B a
pair changes 125 ps away from either side of a ``c2`` edge. For A the pair
changes about 190 ps before and 60 ps after a ``c2`` edge, and both delays come
from latches of the same divider, so that margin tracks over the corners.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``d``
     - in
     - slicer ``q``, one decision held 125 ps
   * - ``c4``, ``c4b``
     - in
     - ``c4m`` and ``c4mb`` for A, ``c4s`` and ``c4sb`` for B
   * - ``c2``, ``c2b``
     - in
     - 2 GHz from ``clkdiv_rx``
   * - ``q0`` to ``q3``
     - out
     - four consecutive bits of the stream, ``q0`` the earliest
   * - ``vdd``, ``vss``
     - supply
     -

Bit order of rx_d
-----------------

We connect the outputs as follows.

.. list-table::
   :header-rows: 1

   * - rx_d
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - source
     - A.q0
     - B.q0
     - A.q1
     - B.q1
     - A.q2
     - B.q2
     - A.q3
     - B.q3

Slicer A samples bit j on a rising edge of ``ckp`` and slicer B samples bit
j + 1 on the following rising edge of ``ckn``. The word boundary is set by
``c2`` alone, which is common to both deserialisers. For a ``c2`` rising edge
the four bits of A are the ones it captured on ``c4m`` in the 500 ps before,
and the four bits of B are the ones captured on ``c4s``, which copies ``c4m``
one UI later. B's window is therefore A's window moved by one UI, so B's k-th
bit is always the bit right after A's k-th bit. This holds at every corner
because it depends only on the divider, whose master and slave run from the
same ``ckp``, and not on the channel or on the slicer delay. A clock path one
UI longer exchanges the roles of the two slicers, which the bit slip in the
logic absorbs.

Testbench
---------

The ``deser`` testbench drives ``clock_buf`` from an 8 GHz clock through two
four-fin inverters, and ``clkdiv_rx`` from ``clock_buf`` with 3 fF of wire on
``ckp`` and ``ckn``. Both slicers and both deserialisers are transistor
level. The slicer input is the first 80 bits of PRBS7 at 16 Gb/s from a
source of 50 ohm onto 120 fF of pad and 3 fF of wire, as ``rx_pad`` is in the
slice, stepping ±2 mV around a 0.2 V reference in the first run
and ±200 mV in the second. The bits start at 60 ps, so the clock edges reach
the slicers 18 ps (ff) to 35 ps (ss) into a bit. Every ``rx_d`` bit drives a small buffer through
2 fF of wire, and ``c2`` and ``c1`` drive the logic buffers.

The reset is released at 340 ps. From the third rising edge of ``c2`` each
word is read 250 ps after the edge. The bench also reads every slicer decision
95 ps after its clock edge and lines them up in serial order, A then B. The
order holds (``order_ok`` = 1) when exactly one start in that sequence matches
every word. Checking against the decisions rather than the sent pattern keeps
a wrong slicer decision at 2 mV from showing up as a wrong order, and
``slicer_errors`` counts the decisions that differ from the sent bits.

The setup slack is the earliest capture edge of ``c4`` after the slicer's
clock edge less the latest change of the slicer output, and the hold slack is
one clock period plus the earliest change less the latest capture edge. Both
are taken at half swing after 1 ns, and the latch's own setup and hold times
are not subtracted.

Results
-------

All figures come from the schematic, from runs of the ``deser`` testbench
through the sign-off tool at ss and ff (runs ``locked/ss/deser`` and
``locked/ff/deser`` of ``make locked-deser-CORNER``). Each run reads 48 bits,
six words, for each input size.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, ±2 mV
     - ss, ±200 mV
     - ff, ±2 mV
     - ff, ±200 mV
   * - ``order_ok``
     - 1
     - 1
     - 1
     - 1
   * - ``bits_checked``
     - 48
     - 48
     - 48
     - 48
   * - ``slicer_errors`` of 68 decisions
     - 0
     - 0
     - 0
     - 0
   * - setup slack A and B, ps
     - 47.3 and 46.5
     - 61.7 and 61.1
     - 55.7 and 56.7
     - 62.2 and 63.1
   * - hold slack A and B, ps
     - 73.8 and 72.2
     - 58.0 and 55.9
     - 66.8 and 64.8
     - 61.3 and 59.4
   * - ``setup_slack_ps``
     - 46.5
     - 61.1
     - 55.7
     - 62.2
   * - ``hold_slack_ps``
     - 72.2
     - 55.9
     - 64.8
     - 59.4

The smallest slack is 46.5 ps of setup at ss with ±2 mV, where the slicer
takes about 15 ps longer to decide than with ±200 mV. The slack moves little
between the corners because the slicer delay and the divider delay slow down
together. The deck without the pad on its input gave 44.2 ps as the smallest
setup slack and 55.5 ps as the smallest hold slack at the same corners.

We did not run the final deck at tt, and no mismatch was applied.
