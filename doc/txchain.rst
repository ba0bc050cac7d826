TX serialiser chain
===================

The transmit serialiser turns the byte from the TX logic into the 16 Gb/s
stream at the predriver input. It has three blocks, all static CMOS:
``clkdiv_tx`` makes the 2 GHz I and Q clocks and the 1 GHz logic clock from
``ck4_0``, ``ser8to4`` folds the byte into four 4 Gb/s streams, and
``mux4to1`` retimes each stream and interleaves the four onto ``out``. The
serial order at ``out`` is ``d0`` first and ``d7`` last, then the next byte.
In the TX top the four phases reach the blocks through the slice's own kit
inverter pairs, as ``ph0`` to ``ph270``, and every edge below is timed at those
buffered nets.

Divider
-------

Each divider stage is a master-slave toggle. The master takes the true output
through a clocked inverter while its clock is low, and the slave takes the
inverted master node through a NAND and a transmission gate while the clock is
high. Each output inverter is driven straight from a storage node, so
``ck2i`` is two gates after the rising edge of ``ck4`` and ``ck2q`` two gates
after the falling edge. Q lags I by 2 UI. The 2 GHz clocks and their
complements come from ten-fin inverters. The NAND that feeds the slave has
three-fin PMOS and six-fin NMOS devices and the pass gate six fins, because the
NAND drives the slave node through the pass gate at the moment ``ck4`` rises and
so sets the ``ck2i`` edge. Each complement goes through one extra inverter but
has a lighter load. The word stage is a copy in rvt clocked by ``ck2i`` and
``ck2ib``, and ``ck1`` toggles on every rising edge of ``ck2i``.

Design-review finding 7 asks for a reset, because a symmetric loop can rest
at its midpoint in a noiseless transient. While the internal reset is high a
small PMOS pulls every storage node high and the NAND forces the slave input
high, so the pass gates and keepers agree with the reset in both clock phases
and ``ck2i``, ``ck2q`` and ``ck1`` stay low with or without a clock. The
internal reset must fall while ``ck4`` is low. The next rising edge of ``ck4``
then raises ``ck2i``, and ``ck2q`` and ``ck1`` follow on their own edges.

Reset retiming
~~~~~~~~~~~~~~

Design-review finding V5: in the first version ``rst`` reached the internal
reset through one inverter, so a release while ``ck4`` was high raised ``ck2i``
at once and shortened the first I phase to 125 to 250 ps, and a release at a
``ck4`` edge could leave the slave latch metastable. The release is now retimed
on ``ck4`` by two latches inside ``clkdiv_tx``, as ``clkdiv_rx`` retimes its
own. The active-low internal reset ``rst_bar`` is a NOR of ``rst`` and
``rst_sync``, the retimed copy, so ``rst`` still asserts the reset at once and
without a clock. The first latch is open while ``ck4`` is high and the second
while it is low, so ``rst_sync`` falls just after a falling edge of ``ck4`` and
``rst_bar`` rises while ``ck4`` is low, at least 82 ps (ss) and 101 ps (ff)
before the rising edge that raises ``ck2i``.

Each latch (subcircuit ``clkdiv_tx_latch``) is a one-fin lvt transmission
gate, a one-fin inverter, a one-fin clocked keeper and a two-fin output
inverter, 10 FinFETs, without a reset of its own: a running ``ck4`` fills both
latches with the reset while ``rst`` is high. The NOR has four-fin stacked PMOS
devices, which pull ``rst_bar`` up through 15 fins of reset gate within the low
half of ``ck4``, and one-fin NMOS devices, because the assertion has no timing.
The retiming replaces the two-device ``rst`` inverter of the first version and
adds 22 FinFETs, 84 in all. It puts four more fins of gate on each of ``ck4``
and ``ck4b``, which moved ``ck2i`` by 0.1 ps at every corner.

The release is taken at the first falling edge of ``ck4`` that comes more than
the setup of the first latch after it, about 14 ps at ss and 7 ps at ff
between the half-supply crossings of ``rst`` and ``ck4``, and ``ck2i`` first
rises on the rising edge of ``ck4`` after that falling edge. So a release while
``ck4`` is high raises ``ck2i`` on the first rising edge of ``ck4`` after the
release, and a release while ``ck4`` is low, or less than the setup before it
falls, on the second. For a release in the low half, which the first version
required, ``ck2i`` now starts one ``ck4`` period (250 ps) later than before.
The lane releases the TX divider at 1.1875 ns, in the low half of ``ck4_0``
between its rising edges at about 1.0 and 1.25 ns at the source, so ``ck2i``
now first rises after the ``ck4_0`` edge at about 1.5 ns instead of 1.25 ns.
``rst`` must stay high for a whole ``ck4`` period with the clock running before
it falls, so that both latches hold the reset.

A release within a few femtoseconds of the instant that separates the two
outcomes still leaves the first latch metastable, and the second latch, open
while ``ck4`` is low, passes that on. A bisection of the release instant at ss
on the divider alone, with its ``ck4`` buffers, lumped loads and a 0.2 ps time
step, found that the first ``ck2i`` edge comes more than 5 ps late only for
releases within about 1 fs of that instant, and that ``rst_bar`` rises after
``ck4`` only within about 0.2 fs of it. The latest first edge seen there came
63 ps late, which would shorten the first I phase by as much. For a release
at a random instant the chance of a first edge more than 5 ps late is therefore
about 4e-6 at ss. A third latch, or a faster latch loop, would cut it further.

Serialiser
----------

Stream k carries ``d[k]`` for 4 UI and then ``d[k+4]`` of the same byte.
Streams 0 and 1 are clocked on Q and streams 2 and 3 on I, as design-review
finding 6 requires. Every bit is caught by a latch that is open while ``ck2q``
is high and closes as ``ck2q`` falls, about 375 ps after ``ck2i`` rises, which
is the middle of the byte whatever the logic's launch delay. The streams show
only latch outputs, so each stream changes on its own I or Q edge and at no
other time.

.. list-table::
   :header-rows: 1

   * - Stream
     - Clock
     - First half
     - Second half
   * - ``s0``, ``s1``
     - Q
     - ``d0``, ``d1`` from the capture latch, while ``ck2q`` is low
     - ``d4``, ``d5`` from a second latch, open while ``ck2q`` is low, while
       ``ck2q`` is high
   * - ``s2``
     - I
     - ``d2`` from a second latch, open while ``ck2i`` is low, while ``ck2i``
       is high
     - ``d6`` from a second latch on Q and a third, open while ``ck2i`` is
       high, while ``ck2i`` is low
   * - ``s3``
     - I
     - ``d3`` as ``d2``
     - ``d7`` as ``d6``

The later latches hold each bit while the latch before it opens again for the
next byte. The first bit of a byte leaves on the second ``ck4_0`` window after
the edge that launched it, one ck4 period (4 UI) later than in the first
version, in which the first four bits passed through ser8to4 without a latch.

Each stream is a pair of clocked inverters straight onto the stream net. They
take the complement of each bit from the storage node of its latch, so no
inverter follows them and a stream moves one gate after its clock. Streams 0
and 2 change 125 ps before their retiming latch closes, less the divider and
stream delays, so their inverters have three-fin PMOS and two-fin NMOS devices.
Streams 1 and 3 have 187.5 ps and one-fin devices. The data latches are one-fin
rvt with clocked keepers, 16 in all.

Quarter-rate mux
----------------

Stream k is retimed by a clocked-inverter latch that is open while the
opposite phase ``ck{90k+180}`` is high. It closes as window k opens and is
stable throughout the window. Each window is decoded once by a NOR and a NAND
of two phases (``ck{90k}`` high and the following phase low), and each branch
is a tristate of two three-fin devices in series onto a shared merge node. An
output inverter of three fins drives ``out``. The devices that close a window
are sized so that it closes slightly before the next one opens, which leaves
the merge node floating for a few picoseconds rather than contended.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Devices
   * - clkdiv_tx
     - ``ck4 ck4b rst ck2i ck2ib ck2q ck2qb ck1 ck1b vdd vss``
     - 84 FinFETs, lvt in the reset retiming and the 4 GHz stage and rvt in the
       word stage
   * - ser8to4
     - ``d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd vss``
     - 192 FinFETs, rvt latches and lvt stream inverters
   * - mux4to1
     - ``s0 s1 s2 s3 ck0 ck90 ck180 ck270 out vdd vss``
     - 90 FinFETs, all lvt

Testbench
---------

``benches/txchain.sp`` connects the three blocks as the TX top does, from the
phase pins to the serial node. Each phase comes from a pulse source with 15 ps
edges through a pair of kit inverters (INVx2 and INVx4) on the bench supply
``vdd_phase``, as in the lane, and then through the top's own kit inverter pair
on ``vdd_tx`` to ``ph0`` to ``ph270``, which carry 2 fF of wire each. ``rst``
comes through kit inverters. In the two main runs it is released in the middle
of a low half of ``ck4_0``, at 787.5 ps at the source, one ``ck4`` period
earlier than before the retiming, so the first counted edge of ``ph0`` (the
rising edge after the falling edge that takes the release) and every later
time in the runs stay where they were. The
2 GHz clocks carry 2 fF of wire each, and ``ck2i`` drives the top's kit inverter
pair that makes ``tx_ck2``. ``tx_ck2`` and ``tx_ck1`` each carry a kit INVx2 as
the logic's input and 2 fF of wire, as in the lane. ``out`` drives the real
predriver and driver with the 5 fF pad wire and 120 fF of pad, on their own
supply ``vdd_drive``. The deck sets ``rshunt`` to 1 Gohm, without which the
operating point does not converge at ff.

The TX top now places four two-fin inverters of data delay between ``out`` and
the predriver. The bench leaves them out, so ``out`` is loaded by the
predriver's input instead of the first delay stage, and the ``d0`` centre and
the chain energy do not include the delay stages. The divider, ser8to4 and the
logic clocks carry the same loads as in the top.

The byte comes from a three-bit counter in XSPICE digital logic clocked by
``tx_ck2`` through an ``adc_bridge``. Each data bit is a different function of
the count, so any two bits differ in some byte, and a swapped bit pair or a
byte taken from the wrong cycle changes the serial stream. The bits reach
ser8to4 through ``dac_bridge`` outputs, kit inverter pairs and 2 fF of wire, as
``tx_d`` does in the lane.

The deck runs twice. In the early run the data moves as soon as the bench
drivers allow after ``tx_ck2`` rises. In the late run the digital delay is set
from that measurement so that ``tx_d0`` moves 250 ps after ``tx_ck2`` rises.
Each run simulates 6 ns and checks eight bytes. ``out`` is sampled at the
centre of each UI, with the phase of the grid taken from the mean of the output
crossings, and each bit is compared with the expected byte.

Release sweep
~~~~~~~~~~~~~

After the two main runs the deck releases ``rst`` at eight instants evenly
spread over one ``ck4`` period, 412.5 ps to 631.25 ps at the source in steps of
31.25 ps, with the early launch, in eight short runs. Each run stops 2.1 ns
after its release, saves only the nets it reads (``rst``, ``ph0``, ``ck2i``,
``ck2q``, ``tx_ck1``, ``out`` and the divider's ``rst_bar``) and caps the time
step at 5 ps against 1 ps in the main runs. The cap cut the CPU time of a run by
more than half and moved no figure by more than 0.6 ps at ss. The runs scan their
waves in strides of 5 ps and point by point only where a stride crosses half
supply, so a pulse narrower than 5 ps inside one stride is not seen. A run starts
the divider the same way when all of these hold:

- the release is taken at the first falling edge of ``ph0`` after it, or at the
  next one if it came less than 30 ps before the first (inside the setup of the
  first latch);
- ``rst_bar`` rises while ``ph0`` is low, at least 30 ps before the next rising
  edge of ``ph0``;
- that rising edge raises ``ck2i`` first, with the steady delay within 5 ps
  (timed against the second rising edge of ``ck2i``);
- ``ck2q`` first rises within 100 ps after the falling edge of ``ph0`` that
  follows, and ``ck1`` within 200 ps after the first ``ck2i`` edge;
- the first high pulses of ``ck2i``, ``ck2q`` and ``ck1`` are no more than
  5 ps shorter than their second ones;
- the first two bytes at ``out`` match the expected bytes bit for bit, sampled
  on the UI grid of the early main run from the new first counted edge.

A run that fails any of these prints a line saying why and counts as started
differently, and any such run sets ``order_ok`` to 0. Each run also prints one
line with the release, the counted edge and the first high pulses. The deck
prints:

- ``release_phases``, the runs checked, and ``release_phases_different``, the
  runs that started differently, which must be 0;
- ``release_bits_checked``, 16 bits in each run;
- ``release_edges_min`` and ``release_edges_max``, the rising edge of ``ph0``
  that first raises ``ck2i``, counted from the release (1 is the first rising
  edge after it);
- ``release_margin_ps``, the least time from the rise of ``rst_bar`` to the
  rising edge of ``ph0`` that raises ``ck2i``;
- ``release_ck2i_delay_error_ps``, the largest difference between the delay of
  the first ``ck2i`` edge and the steady one;
- ``release_ck2i_first_high_ps``, ``release_ck2q_first_high_ps`` and
  ``release_ck1_first_high_ps``, the shortest first high pulse of each clock
  over the runs, and ``release_first_phase_short_ps``, the most that any first
  high pulse falls short of the second one (negative if longer).

The deck prints, from both runs:

- ``stream_slack_ps`` and ``stream_slack_stream``, the least time between any
  move of a stream and the nearer closing edge of its retiming latch (the
  falling edge of the opposite phase at ``ph{90k+180}``), and the stream that
  has it, the first one on a tie, and ``stream0_slack_ps`` to
  ``stream3_slack_ps`` for each stream. A stream that never moves between two
  closing edges prints 0 and fails ``order_ok``.
- ``capture_setup_slack_ps`` and ``capture_hold_slack_ps``, from the last move
  of any ``tx_d`` bit to the falling edge of ``ck2q`` that captures it, and from
  that edge to the next move.
- ``ck2i_delay_ps`` and ``tx_ck2_delay_ps``, the latest rising edges after the
  rising edge of ``ph0`` that causes them, and the launch of ``tx_d0`` after
  ``ck2i`` and after ``tx_ck2`` in each run.
- ``tx_ck1_lag_min_ps`` and ``tx_ck1_lag_max_ps``, the earliest and latest
  edge of ``tx_ck1``, rising or falling, after the rising edge of ``tx_ck2``
  that causes it. Every ``tx_ck1`` edge from one byte after the first counted
  edge is timed from the nearest rising edge of ``tx_ck2``. ``tx_ck1`` leaves
  the divider without the inverter pair of ``tx_ck2``, so an edge ahead of
  ``tx_ck2`` would give a negative lag. Each main run must have two rising and
  two falling edges, or the deck ends with exit status 1 instead of printing
  the figures.
- ``order_ok``, ``bits_checked``, the chain and phase driver energies and the
  centre of ``d0`` after its ``ph0`` edge.

A main run that does not finish also ends the deck with exit status 1.
All times are raw times between half-supply crossings and do not subtract the
setup or hold time of the latches. The stream-slack code of the deck was run on
synthetic crossings with known answers. It picked the worse stream whether that
stream came first or last, with its move before or after the edge, the first
stream on a tie, and 0 with a failed ``order_ok`` for a stream that never moves.

Results
-------

The figures below come from the schematic. The rows with wire_scale 1 come
from runs of
``signoff sim signoff/stolvo.toml txchain --corner CORNER --out build/signoff/txchain_CORNER``
at tt, ss, ss_cold and ff with the retimed divider reset. Each took 1,150 to
1,230 CPU seconds and about 21 minutes, of which the release sweep took about 400
to 500 CPU seconds. The rows with wire_scale 2 come from the same command with
``--at wire_scale=2`` on the divider before the retiming, and were not run
again. Each row covers both main runs, so ``bits_checked`` counts 128 bits
(eight bytes in each run). Every bit came out in order in all eight rows.

The same command was run again at the four corners on commit e8eabdc, with the
wider predriver and driver and the ``tx_ck1`` timing (runs ``txchain_tt``,
``txchain_ss``, ``txchain_ss_cold`` and ``txchain_ff``, about 19 minutes each
on one thread). They gave every figure of the wire_scale 1 rows and of the
release sweep again, except the shortfall of the first high pulse at ff, which
is now 0.5 ps against 0.6 ps before. The tables below carry the new figures.

Runs of the deck before the retiming at tt and ss gave the old wire_scale 1 rows
exactly. Against them the retiming moved no stream slack by more than 0.3 ps,
``ck2i`` and ``tx_ck2`` by 0.1 ps, the capture slacks by at most 0.9 ps and
the ``d0`` centre by at most 0.1 ps, and left the energies unchanged. The early
launch after ``tx_ck2`` moved by up to 0.8 ps. That launch is timed by the
XSPICE bridges, and the main runs now release ``rst`` 250 ps earlier.

.. list-table:: Stream changes against the retiming edges (ps)
   :header-rows: 1

   * - Corner
     - wire_scale
     - order_ok
     - stream 0
     - stream 1
     - stream 2
     - stream 3
     - worst (stream)
   * - tt
     - 1
     - 1
     - 92.8
     - 90.6
     - 90.9
     - 94
     - 90.6 (1)
   * - ss
     - 1
     - 1
     - 81.2
     - 100.7
     - 77.5
     - 104.6
     - 77.5 (2)
   * - ss_cold
     - 1
     - 1
     - 83.9
     - 98.7
     - 80.6
     - 102.8
     - 80.6 (2)
   * - ff
     - 1
     - 1
     - 99.8
     - 84.5
     - 98.8
     - 86.6
     - 84.5 (1)
   * - tt
     - 2
     - 1
     - 85.9
     - 97.7
     - 83.5
     - 99.7
     - 83.5 (2)
   * - ss
     - 2
     - 1
     - 69.5
     - 112.4
     - 64.6
     - 114.4
     - 64.6 (2)
   * - ss_cold
     - 2
     - 1
     - 72.8
     - 110
     - 68.6
     - 112.4
     - 68.6 (2)
   * - ff
     - 2
     - 1
     - 95.8
     - 88.6
     - 94.6
     - 90.6
     - 88.6 (1)

Every stream changes at least 64.6 ps from its retiming edge, against the 40 ps
that the slice architecture asks for in section Blocks. The least is stream 2 at
ss with doubled wire loads, where the divider delay is longest. At the fast
corner the streams on the later phases, 1 and 3, come closest, because their
moves follow the retiming edge before them by 62.5 ps plus the divider delay.

.. list-table:: Divider and launch (ps)
   :header-rows: 1

   * - Corner
     - wire_scale
     - ``ck2i`` after ``ph0``
     - ``tx_ck2`` after ``ph0``
     - early launch after ``tx_ck2``
     - late launch after ``tx_ck2``
     - capture setup
     - capture hold
   * - tt
     - 1
     - 18.7
     - 36.7
     - 27.8
     - 250
     - 108.9
     - 166
   * - ss
     - 1
     - 26
     - 52.3
     - 33.8
     - 250
     - 103.6
     - 176.6
   * - ss_cold
     - 1
     - 24.5
     - 49.1
     - 31.8
     - 250
     - 102.7
     - 175.9
   * - ff
     - 1
     - 14.3
     - 27.4
     - 23.5
     - 250
     - 112.5
     - 159.2
   * - tt
     - 2
     - 22.7
     - 44.8
     - 30.3
     - 250
     - 105.1
     - 172.4
   * - ss
     - 2
     - 32.6
     - 66.2
     - 37.9
     - 250
     - 96.8
     - 188.1
   * - ss_cold
     - 2
     - 30.9
     - 62.2
     - 35.8
     - 250
     - 97.1
     - 186.8
   * - ff
     - 2
     - 16.7
     - 32.1
     - 25.2
     - 250
     - 110.5
     - 163.1

``tx_ck2`` trails ``ck2i`` by 13 ps at ff and 34 ps at ss with doubled wire
loads. Both runs pass with ``tx_d`` moving from the earliest time the bench
drivers allow up to 250 ps after ``tx_ck2`` rises, and the capture latches keep
at least 96.8 ps of setup at the late launch and 159.2 ps of hold at the early
one. A launch right at the ``tx_ck2`` edge would lose at most 38 ps of that
hold. The window of ``tx_d`` is therefore 0 to 250 ps after ``tx_ck2`` rises at
every corner with either wire load, which is 13 to 263 ps after ``ck2i`` rises
at ff and 34 to 284 ps at ss with doubled wire loads. It holds the 0 to 150 ps
window that the lane and the logic flow use.

Logic clocks
~~~~~~~~~~~~

The logic launches ``tx_d`` on the rising edge of ``tx_ck2`` and samples
``tx_ck1`` as data on ``tx_ck2``. The figures below come from the schematic,
from the four runs on commit e8eabdc.

.. list-table:: ``tx_ck1`` and ``tx_d`` against ``tx_ck2`` (ps)
   :header-rows: 1

   * - Corner
     - ``tx_ck2`` after ``ph0``
     - ``tx_ck1_lag_min_ps``
     - ``tx_ck1_lag_max_ps``
     - ``tx_d`` launches after ``tx_ck2``
     - capture setup at 250 ps
     - capture hold at the early launch
   * - tt
     - 36.7
     - 29.4
     - 35.1
     - 27.8 and 250
     - 108.9
     - 166
   * - ss
     - 52.3
     - 46.7
     - 54
     - 33.8 and 250
     - 103.6
     - 176.6
   * - ss_cold
     - 49.1
     - 42.6
     - 50.4
     - 31.8 and 250
     - 102.7
     - 175.9
   * - ff
     - 27.4
     - 19.9
     - 24.2
     - 23.5 and 250
     - 112.5
     - 159.2

Every edge of ``tx_ck1`` follows the rising edge of ``tx_ck2`` that causes it,
by 19.9 ps at ff to 54 ps at ss. That is well above the delay of one divider
stage (``ck2i`` after ``ph0``, 14.3 to 26 ps), because ``tx_ck1`` comes from
the rvt word stage clocked by ``ck2i``, about 47 to 53 ps after ``ck2i`` at tt,
while ``tx_ck2`` is only the kit inverter pair after ``ck2i``. Both main runs pass at every corner, so the
window of ``tx_d`` is still 0 to 250 ps after ``tx_ck2`` rises on the present
cells, with at least 102.7 ps of capture setup at the late launch and
159.2 ps of capture hold at the early one.

.. list-table:: Delay and energy
   :header-rows: 1

   * - Corner
     - wire_scale
     - ``d0`` centre after ``ph0`` (ps)
     - chain energy (pJ/bit)
     - bench phase drivers (pJ/bit)
   * - tt
     - 1
     - 55.6
     - 0.0083
     - 0.0024
   * - ss
     - 1
     - 66.4
     - 0.0077
     - 0.0021
   * - ss_cold
     - 1
     - 63.6
     - 0.0075
     - 0.0021
   * - ff
     - 1
     - 49.3
     - 0.0092
     - 0.0029
   * - tt
     - 2
     - 60.1
     - 0.0109
     - 0.0024
   * - ss
     - 2
     - 73.9
     - 0.0105
     - 0.0021
   * - ss_cold
     - 2
     - 70.9
     - 0.0102
     - 0.0021
   * - ff
     - 2
     - 51.9
     - 0.0115
     - 0.0029

The delay runs from the rising edge of ``ph0`` that opens window 0 to the
centre of ``d0`` at ``out``, with the phase of the UI grid set by the mean of
the output crossings. That edge comes two ck4 periods after the edge that
raises ``ck2i`` and launches the byte. The chain energy is the average current
of ``vdd_tx`` over four bytes of the early run, times the supply, divided by
16 Gb/s. It now includes the slice's phase pin buffers and the ``tx_ck2``
buffer, which the first version of this bench left out. The bench phase drivers
only drive the pin buffers.

The same deck was run outside signoff at ss with nominal loads on the first
version of the three blocks, with a header of the same form. Its first
run gave 0.0071 pJ/bit of chain energy against 0.0077 now, so the extra latches
and the larger divider cost about 0.0006 pJ/bit. In that run ``ck2i`` rose
39.5 ps and ``tx_ck2`` 69 ps after ``ph0``, against 25.9 and 52.2 ps now. Its
bit check fails there, as it must, because the first version sends each byte
one ck4 period earlier.

Release sweep results
~~~~~~~~~~~~~~~~~~~~~

The same four runs swept the release of ``rst``. At every corner all eight
releases started the divider the same way and ``release_phases_different`` was
0, with 128 bits checked.

.. list-table:: Release sweep, eight releases over one ck4 period
   :header-rows: 1

   * - Corner
     - started differently
     - ``ph0`` edge raising ``ck2i``, from the release
     - ``rst_bar`` before that edge (ps)
     - first ``ck2i`` delay error (ps)
     - shortest first high ``ck2i`` / ``ck2q`` / ``ck1`` (ps)
     - first high short of the second (ps)
   * - tt
     - 0 of 8
     - 1 to 2
     - 95.2
     - 0.1
     - 251.4 / 253.1 / 494.5
     - -0.2
   * - ss
     - 0 of 8
     - 1 to 2
     - 82
     - 0.1
     - 253.1 / 255.6 / 493
     - 0.1
   * - ss_cold
     - 0 of 8
     - 1 to 2
     - 86
     - 0.1
     - 252.4 / 254 / 492.4
     - 0
   * - ff
     - 0 of 8
     - 1 to 2
     - 101.1
     - 0.1
     - 250.5 / 251.3 / 495.8
     - 0.5

In the runs at ss (``build/signoff/txchain_ss``) and ff
(``build/signoff/txchain_ff``) the releases fell as follows, timed at the
half-supply crossing of ``rst``. ``ph0`` fell at 524.8 ps at ss and 506.1 ps at
ff (from a short run of the same deck), and rose at 647.3 and 897.3 ps at ss
and 631.2 and 881.2 ps at ff.

.. list-table:: Release runs at ss and ff
   :header-rows: 1

   * - Run
     - ``rst`` falls, ss (ps)
     - ``ck2i`` raised by the ``ph0`` edge at, ss (ps)
     - ``rst`` falls, ff (ps)
     - ``ck2i`` raised by the ``ph0`` edge at, ff (ps)
     - ``ph0`` during the release
   * - 0
     - 437.9
     - 647.3 (1st after the release)
     - 431.1
     - 631.2 (1st)
     - high
   * - 1
     - 469.1
     - 647.3 (1st)
     - 462.4
     - 631.2 (1st)
     - high
   * - 2
     - 500.4
     - 647.3 (1st)
     - 493.7
     - 631.2 (1st)
     - high, 24 ps (ss) and 12 ps (ff) before it fell
   * - 3
     - 531.3
     - 897.3 (2nd)
     - 524.6
     - 881.2 (2nd)
     - low, 6 ps (ss) and 18 ps (ff) after it fell
   * - 4
     - 562.5
     - 897.3 (2nd)
     - 555.8
     - 881.2 (2nd)
     - low
   * - 5
     - 593.8
     - 897.3 (2nd)
     - 587.1
     - 881.2 (2nd)
     - low
   * - 6
     - 625
     - 897.3 (2nd)
     - 618.4
     - 881.2 (2nd)
     - low
   * - 7
     - 656.5
     - 897.3 (1st)
     - 649.9
     - 881.2 (1st)
     - high, 9 ps (ss) and 19 ps (ff) after it rose

Every release while ``ph0`` was high raised ``ck2i`` on the first rising edge
after it and every release while it was low on the second, each time on the
rising edge after the falling edge that took the release, with the internal
reset rising 82 ps (ss) and 101 ps (ff) or more before that edge. Every first
``ck2i`` edge came within 0.1 ps of the steady delay, and every first high pulse
was within 0.5 ps of the second one, so no first phase was shortened.

Not run
-------

- The chain has not been run with mismatch.
- Each run checks eight bytes of one counter pattern. Longer patterns and
  PRBS9 are left to the lane.
- The window of ``tx_d`` has been run at its two ends only, and launches later
  than 250 ps after ``tx_ck2`` have not been run.
- The figures are transient waveforms with no noise, and the slack figures do
  not include the latches' own setup and hold times.
- The release sweep has eight instants and no release within a few picoseconds
  of the capturing edge. The metastable window around that edge was bisected at
  ss on the divider alone, not in the deck, and not at the other corners. The
  doubled wire loads have not been run with the retimed reset.
