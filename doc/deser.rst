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

Port timing
~~~~~~~~~~~

The logic captures ``rx_d`` on the falling edge of ``rx_ck2`` and samples
``rx_ck1`` as data on ``rx_ck2``, so the bench also times both against ``c2``.
Every change of every ``rx_d`` bit between the first falling edge of ``c2``
after 1 ns and the last one is timed from the rising edge of ``c2`` before it
and from the falling edges of ``c2`` on either side. Every edge of ``c1`` in
the same span, rising or falling, is timed from the nearest rising edge of
``c2``, which is the edge that causes it, so a ``c1`` edge ahead of ``c2`` would
give a negative lag. The deck prints, over both input sizes:

- ``rx_d_first_ps`` and ``rx_d_last_ps``, the earliest and latest change of
  any ``rx_d`` bit after the rising edge of ``c2``;
- ``rx_d_setup_ps``, the least time from a change to the next falling edge of
  ``c2``, and ``rx_d_hold_ps``, the least time from a falling edge of ``c2``
  to the next change;
- ``rx_ck1_lag_min_ps`` and ``rx_ck1_lag_max_ps``, the earliest and latest
  ``c1`` edge after its ``c2`` edge.

All are half-supply crossings at the divider outputs and at the ``rx_d``
nets, ahead of the logic buffers. Every bit must change at least twice in each
run and ``c1`` must have two rising and two falling edges. A measure that
fails ends the run with ``port_timing_failures`` and exit status 1 instead of
printing the figures.

Results
-------

All figures come from the schematic, from the runs ``deser_tt``,
``deser_ss``, ``deser_ss_cold`` and ``deser_ff`` of
``signoff sim signoff/stolvo.toml deser --corner CORNER --out build/signoff/deser_CORNER``
on commit e8eabdc. Each run reads 48 bits, six words, for each input size and
took 4 to 5 minutes on one thread. At every corner and input size
``order_ok`` is 1 and none of the 68 decisions differs from the sent bits.

.. list-table:: Deserialiser slack (ps), A and B
   :header-rows: 1

   * - Corner
     - setup, ±2 mV
     - hold, ±2 mV
     - setup, ±200 mV
     - hold, ±200 mV
   * - tt
     - 51.1 and 53.3
     - 70.7 and 67.1
     - 59.7 and 61.8
     - 62.3 and 58.9
   * - ss
     - 44.6 and 46.0
     - 75.9 and 72.6
     - 58.4 and 60.7
     - 60.9 and 56.1
   * - ss_cold
     - 47.3 and 49.9
     - 73.1 and 69.1
     - 58.1 and 60.7
     - 61.0 and 56.8
   * - ff
     - 54.8 and 56.3
     - 67.9 and 65.3
     - 61.3 and 62.7
     - 62.3 and 59.8

The smallest slack is 44.6 ps of setup for A at ss with ±2 mV, where the
slicer takes about 15 ps longer to decide than with ±200 mV, and the smallest
hold slack is 56.1 ps for B at ss with ±200 mV. The slack moves little between
the corners because the slicer delay and the divider delay slow down together.
Before ``clock_buf`` was rebuilt in slvt, the same deck gave 46.5 ps of setup
and 55.9 ps of hold as the smallest slacks at ss and ff (runs
``locked/ss/deser`` and ``locked/ff/deser`` of ``make locked-deser-CORNER``),
and without the pad on its input 44.2 and 55.5 ps.

.. list-table:: Port timing against ``c2`` (ps)
   :header-rows: 1

   * - Corner
     - ``rx_d_first_ps``
     - ``rx_d_last_ps``
     - ``rx_d_setup_ps``
     - ``rx_d_hold_ps``
     - ``rx_ck1_lag_min_ps``
     - ``rx_ck1_lag_max_ps``
   * - tt
     - 27.1
     - 36.4
     - 219.4
     - 270.5
     - 22.2
     - 29.0
   * - ss
     - 40.2
     - 54.1
     - 203.5
     - 281.6
     - 32.6
     - 40.2
   * - ss_cold
     - 37.4
     - 49.6
     - 207.5
     - 279.3
     - 30.0
     - 37.7
   * - ff
     - 19.3
     - 26.4
     - 228.4
     - 264.0
     - 16.3
     - 22.1

Over the four corners ``rx_d`` changes 19.3 to 54.1 ps after ``c2`` rises.
The constraints of the routed logic carry these figures at ss, tt and ff
(slice logic notes, Port timing). The change still leaves at least 203.5 ps to the falling
edge of ``c2`` and 264.0 ps after it. ``c1`` follows the rising edge of ``c2``
by 16.3 to 40.2 ps, and never leads it.

No mismatch was applied, and the port figures come from the two short
patterns of this bench only.
