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
at its midpoint in a noiseless transient. While ``rst`` is high a small PMOS
pulls every storage node high and the NAND forces the slave input high, so the
pass gates and keepers agree with the reset in both clock phases and
``ck2i``, ``ck2q`` and ``ck1`` stay low with or without a clock. ``rst`` must
fall while ``ck4`` is low. The next rising edge of ``ck4`` then raises
``ck2i``, and ``ck2q`` and ``ck1`` follow on their own edges. A release while
``ck4`` is high raises ``ck2i`` at once and shortens its first pulse, but the
phase that follows is the same.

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
     - 62 FinFETs, lvt in the 4 GHz stage and rvt in the word stage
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
on ``vdd_tx`` to ``ph0`` to ``ph270``, which carry 2 fF of wire each. ``rst`` is
released in the middle of a low half of ``ck4_0`` through kit inverters. The
2 GHz clocks carry 2 fF of wire each, and ``ck2i`` drives the top's kit inverter
pair that makes ``tx_ck2``. ``tx_ck2`` and ``tx_ck1`` each carry a kit INVx2 as
the logic's input and 2 fF of wire, as in the lane. ``out`` drives the real
predriver and driver with the 5 fF pad wire and 120 fF of pad, on their own
supply ``vdd_drive``. The deck sets ``rshunt`` to 1 Gohm, without which the
operating point does not converge at ff.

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
- ``order_ok``, ``bits_checked``, the chain and phase driver energies and the
  centre of ``d0`` after its ``ph0`` edge.

All times are raw times between half-supply crossings and do not subtract the
setup or hold time of the latches. The stream-slack code of the deck was run on
synthetic crossings with known answers. It picked the worse stream whether that
stream came first or last, with its move before or after the edge, the first
stream on a tie, and 0 with a failed ``order_ok`` for a stream that never moves.

Results
-------

The figures below come from the schematic, in runs of
``signoff sim signoff/stolvo.toml txchain --corner CORNER`` at each corner, and
of the same command with ``--at wire_scale=2`` for the doubled wire loads. Each
row covers both runs, so ``bits_checked`` counts 128 bits (eight bytes in each
run). Every bit came out in order in all eight rows. Each row took about 600 CPU
seconds.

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
     - 90.4
     - 91
     - 93.7
     - 90.4 (1)
   * - ss
     - 1
     - 1
     - 81.3
     - 100.4
     - 77.5
     - 104.3
     - 77.5 (2)
   * - ss_cold
     - 1
     - 1
     - 84
     - 98.4
     - 80.7
     - 102.5
     - 80.7 (2)
   * - ff
     - 1
     - 1
     - 99.8
     - 84.3
     - 98.8
     - 86.4
     - 84.3 (1)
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
     - 18.6
     - 36.6
     - 27
     - 250
     - 108.9
     - 166.1
   * - ss
     - 1
     - 25.9
     - 52.2
     - 33
     - 250
     - 102.7
     - 176.8
   * - ss_cold
     - 1
     - 24.4
     - 49
     - 32.1
     - 250
     - 103.6
     - 176.1
   * - ff
     - 1
     - 14.2
     - 27.3
     - 23.7
     - 250
     - 112.5
     - 159.4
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
at least 96.8 ps of setup at the late launch and 159.4 ps of hold at the early
one. A launch right at the ``tx_ck2`` edge would lose at most 38 ps of that
hold. The window of ``tx_d`` is therefore 0 to 250 ps after ``tx_ck2`` rises at
every corner with either wire load, which is 13 to 263 ps after ``ck2i`` rises
at ff and 34 to 284 ps at ss with doubled wire loads. It holds the 0 to 150 ps
window that the lane and the logic flow use.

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
     - 63.7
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

Not run
-------

- The chain has not been run with mismatch.
- Each run checks eight bytes of one counter pattern. Longer patterns and
  PRBS9 are left to the lane.
- The window of ``tx_d`` has been run at its two ends only, and launches later
  than 250 ps after ``tx_ck2`` have not been run.
- The figures are transient waveforms with no noise, and the slack figures do
  not include the latches' own setup and hold times.
