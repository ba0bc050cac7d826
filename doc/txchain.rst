TX serialiser chain
===================

The transmit serialiser turns the byte from the TX logic into the 16 Gb/s
stream at the predriver input. It has three blocks, all static CMOS:
``clkdiv_tx`` makes the 2 GHz I and Q clocks and the 1 GHz logic clock from
``ck4_0``, ``ser8to4`` folds the byte into four 4 Gb/s streams, and
``mux4to1`` retimes each stream and interleaves the four onto ``out``. The
serial order at ``out`` is ``d0`` first and ``d7`` last, then the next byte.

Divider
-------

Each divider stage is a master-slave toggle. The master takes the true output
through a clocked inverter while its clock is low, and the slave takes the
inverted master node through a NAND and a transmission gate while the clock is
high. Each output inverter is driven straight from a storage node, so
``ck2i`` is two gates after the rising edge of ``ck4`` and ``ck2q`` two gates
after the falling edge. Q lags I by 2 UI. The 2 GHz clocks and their
complements come from six-fin inverters, which carry 16 fins of ser8to4 clock
gates and 2 fF of wire. At ss their 20 to 80 % edges take 11 to 22 ps, the
slowest being ``ck2i``, which also drives the word stage and the logic. Each
complement goes through one extra inverter but has a lighter load, and trails
its clock by 4 to 7 ps. The word stage
is a copy in rvt clocked by ``ck2i`` and ``ck2ib``, and ``ck1`` toggles on
every rising edge of ``ck2i``.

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

Stream k carries ``d[k]`` for 4 UI and then ``d[k+4]`` of the same byte. Each
stream is a 2:1 mux of two clocked inverters into an output inverter.

.. list-table::
   :header-rows: 1

   * - Stream
     - Clock
     - First half
     - Second half
   * - ``s0``, ``s1``
     - Q
     - ``d0``, ``d1`` directly, while ``ck2q`` is high
     - ``d4``, ``d5`` from a latch that closes as ``ck2q`` falls
   * - ``s2``, ``s3``
     - I
     - ``d2``, ``d3`` directly, while ``ck2i`` is low
     - ``d6``, ``d7`` from a latch on Q and then a latch open while
       ``ck2i`` is low

Streams 0 and 1 are clocked on Q and streams 2 and 3 on I, as design-review
finding 6 requires. The first bits of a byte pass straight through the mux,
because the byte is not settled until 150 ps after ``ck2i`` rises. A single
latch on I for ``d6`` and ``d7`` would close on the edge that launches the
next byte, so these two bits are first caught on Q, with more than 100 ps on
either side. The data latches are one-fin rvt, and the mux gates two-fin lvt.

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
     - 100 FinFETs, rvt latches and lvt muxes
   * - mux4to1
     - ``s0 s1 s2 s3 ck0 ck90 ck180 ck270 out vdd vss``
     - 90 FinFETs, all lvt

Testbench
---------

``benches/txchain.sp`` connects the three blocks as in the slice. The four
phases come from pulse sources with 15 ps edges through bench inverter pairs
(2 and 4 fins) and carry 2 fF of wire each. ``rst`` is released in the middle
of a low half of ``ck4_0``. The 2 GHz clocks, ``ck1`` and ``ck1b`` carry
2 fF of wire each, and ``ck2i``, ``ck1`` and ``ck1b`` also a one-fin inverter
standing for the logic input. ``out`` is loaded with 1.5 fF and a four-fin
inverter, close to the first stages of the predriver. The deck sets
``rshunt`` to 1 Gohm, without which the operating point does not converge at
ff.

The byte comes from a three-bit counter in XSPICE digital logic clocked by
``ck2i`` through an ``adc_bridge``. Each data bit is a different function of
the count, so any two bits differ in some byte, and a swapped bit pair or a
byte taken from the wrong cycle changes the serial stream. The bits reach
``ser8to4`` through ``dac_bridge`` outputs, a bench inverter pair (1 and 2
fins) and 2 fF of wire.

The deck runs twice. In the early run the data moves as soon as the bench
drivers allow after ``ck2i`` rises (``launch_early_ps``). In the late run the
digital delay is set from that measurement so that the data moves 150 ps
after ``ck2i`` rises (``launch_late_ps``). Each run simulates 6 ns and checks
eight bytes. ``out`` is sampled at the centre of each UI, with the phase of
the grid taken from the mean of the output crossings, and each bit is compared
with the expected byte.

Setup is measured as the time from the last crossing of a data net to the
closing clock edge, and hold as the time from that edge to the next crossing,
both at half the supply. At the ser8to4 capture these are ``d4`` to ``d7``
against ``ck2q`` falling and the latched ``d6`` and ``d7`` against ``ck2i``
rising. At the retiming latches they are ``s0`` to ``s3`` against the falling
edge of the opposite phase. The figures are raw times between crossings and
do not subtract the setup or hold time of the latch itself.

Results
-------

The figures below come from the schematic, in runs of
``signoff sim signoff/stolvo.toml txchain --corner CORNER`` at each corner.
Each corner covers both runs, so ``bits_checked`` counts 128 bits (eight bytes
in each run). Every bit came out in order at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - order_ok
     - bits_checked
     - early launch (ps)
     - late launch (ps)
   * - tt
     - 1
     - 128
     - 27.7
     - 149.9
   * - ss
     - 1
     - 128
     - 38.8
     - 150
   * - ss_cold
     - 1
     - 128
     - 35.4
     - 150
   * - ff
     - 1
     - 128
     - 21.5
     - 149.9

The worst setup of the early run is the margin of a stream that changes on its
own I or Q edge. The late run is worse because ``d0`` and ``d1`` go through the
mux directly. They change about 150 ps plus the divider and mux delay after
the edge of ``ck4_0`` that launched them, and their retiming latches close 250
ps after that edge. The ser8to4 hold figures include the early launch delay of
the bench, so with data that moves at the very edge of ``ck2i`` they would be
smaller by ``launch_early_ps``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ser8to4 setup (ps)
     - ser8to4 hold (ps)
     - retiming setup (ps)
     - retiming hold (ps)
     - worst setup, early run (ps)
     - worst setup, late run (ps)
   * - tt
     - 222.6
     - 148.6
     - 49.6
     - 103.6
     - 73.1
     - 49.6
   * - ss
     - 223.3
     - 161.1
     - 32.7
     - 121.8
     - 50.6
     - 32.7
   * - ss_cold
     - 222
     - 159.1
     - 33.7
     - 117.6
     - 55.7
     - 33.7
   * - ff
     - 222.5
     - 140.7
     - 62.3
     - 93
     - 86.2
     - 62.3

At ss the early run leaves 50.6 ps, short of the 60 ps that design-review
finding 6 counts on for a stream that changes on its own clock edge. The bits
still come out in order, but that margin is open.

The energy is the average current of the supply shared by the three blocks
over four bytes of the early run, times the supply, divided by 16 Gb/s. The
charge that the four phases put into the divider and mux gates is drawn by
the bench phase drivers and is listed separately. The delay is taken from the
rising edge of ``ck4_0`` that opens window 0 to the centre of ``d0`` at
``out``, with the phase of the UI grid set by the mean of the output
crossings. That edge comes one ``ck4`` period after the edge that raises
``ck2i`` and launches the byte.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``d0`` centre after ``ck4_0`` (ps)
     - chain energy (pJ/bit)
     - bench phase drivers (pJ/bit)
   * - tt
     - 61.4
     - 0.0036
     - 0.0022
   * - ss
     - 75.2
     - 0.0035
     - 0.002
   * - ss_cold
     - 72.4
     - 0.0033
     - 0.002
   * - ff
     - 52.9
     - 0.0039
     - 0.0023

With the phase drivers the chain takes about 0.006 pJ/bit at tt, against the
0.07 pJ/bit that the energy table of the slice architecture (section Budgets)
allows for the dividers, phase buffers, ser8to4, retiming and mux.

Not run
-------

- The chain has not been run with the real predriver on ``out``. The bench
  loads ``out`` with 1.5 fF and a four-fin inverter, where the predriver puts
  five fins of each type.
- The bench has not been run with ``wire_scale`` at 2, nor with mismatch.
- Each run checks eight bytes of one counter pattern. Longer patterns and
  PRBS9 are left to the lane.
- The figures are transient waveforms with no noise, and the setup and hold
  figures do not include the latches' own setup and hold times.
