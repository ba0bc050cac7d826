Slice logic
===========

The slice logic sends and receives 16-bit words at 1 GHz over the 8-bit,
2 GHz interface of the transistor slice, and it trains the receiver. The top
``stolvo_logic`` holds two clock domains. The TX domain runs on ``tx_ck2`` and
``tx_ck1`` and sends PRBS9 or a fixed word through ``ser16to8``. The RX domain
runs on ``rx_ck2`` and ``rx_ck1``. There ``des8to16`` gathers the bytes of
``rx_d``, two PRBS9 checkers judge the bits of each slicer apart, and the
training sequencer moves the trim and reference codes until the link is
trained. Firmware reads and writes a register file on ``rx_ck1``. Every module
is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``timescale 1ps/1ps``, synchronous active-high resets, and no ``initial``
block or declaration initialiser.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Domain
     - Function
   * - ``stolvo_logic``
     - both
     - top, the wiring of every module below
   * - ``tx_logic``
     - ``tx_ck1``, ``tx_ck2``
     - ``prbs9_gen``, the fixed word and ``ser16to8``
   * - ``prbs9_gen``
     - ``tx_ck1``
     - parallel PRBS9 source
   * - ``ser16to8``
     - ``tx_ck2``
     - word to bytes
   * - ``divider_reset``
     - ``tx_ck1``
     - pulse on ``rx_div_rst`` and its acknowledge
   * - ``synchroniser``
     - any
     - two-flop synchroniser of one level
   * - ``des8to16``
     - ``rx_ck2``
     - bytes to words, with the bit slip
   * - ``word_transfer``
     - ``rx_ck2``
     - hands each word to ``rx_ck1``
   * - ``prbs9_check``
     - ``rx_ck1``
     - PRBS9 checker of one slicer
   * - ``slicer_window``
     - ``rx_ck1``
     - error and ones counts of one slicer over a window of words
   * - ``code_walk``
     - ``rx_ck1``
     - a code that moves one step per word toward its target
   * - ``density_search``
     - ``rx_ck1``
     - ones-density search of one reference
   * - ``code_sweep``
     - ``rx_ck1``
     - sweep of every code, keeping the middle of the longest clean run
   * - ``training_sequencer``
     - ``rx_ck1``
     - training steps, time-outs, word boundary and final check
   * - ``register_file``
     - ``rx_ck1``
     - registers and the hold mode

Bit order
---------

Bit 0 of a word is the first bit in time, and so is bit 0 of a byte. A word
goes out as ``word[7:0]`` and then ``word[15:8]``, and ``rx_d[0]`` is the
earliest bit of a received byte. Sample k of the receiver is taken by slicer A
when k is even and by slicer B when k is odd, so the even bits of ``rx_d``
come from slicer A and the odd bits from slicer B.

Ports of the top
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``tx_ck2``, ``tx_ck1``
     - in
     - 1
     - TX clocks, 2 and 1 GHz; ``tx_ck1`` toggles just after each rising edge of ``tx_ck2``
   * - ``tx_rst``
     - in
     - 1
     - synchronous reset of the TX domain
   * - ``tx_d``
     - out
     - 8
     - byte to ``ser8to4``, launched on the rising edge of ``tx_ck2``
   * - ``rx_ck2``, ``rx_ck1``
     - in
     - 1
     - RX clocks from ``clkdiv_rx``; ``rx_ck1`` toggles just after each rising edge of ``rx_ck2``
   * - ``rx_rst``
     - in
     - 1
     - synchronous reset of the RX domain
   * - ``rx_d``
     - in
     - 8
     - byte from the deserialisers, captured on the falling edge of ``rx_ck2``
   * - ``rx_word``, ``rx_word_valid``
     - out
     - 16, 1
     - received word at the slip in use, on ``rx_ck1``; valid from the eighth ``rx_ck1`` edge after reset
   * - ``trim``
     - out
     - 80
     - thermometer, code c drives ``trim[c-1:0]`` high
   * - ``ref_a``, ``ref_b``
     - out
     - 6
     - reference taps of slicers A and B
   * - ``rx_div_rst``
     - out
     - 1
     - RX divider reset, a pulse made in the TX domain
   * - ``locked``, ``failed``
     - out
     - 1
     - training result
   * - ``reg_addr``, ``reg_rdata``
     - in, out
     - 4, 16
     - register read, ``reg_rdata`` one ``rx_ck1`` edge after ``reg_addr``
   * - ``reg_we``, ``reg_wdata``
     - in
     - 1, 16
     - register write on the rising edge of ``rx_ck1``
   * - ``step``, ``slip``
     - out
     - 4, 4
     - present training step and the slip chosen by training or by the SLIP register

The parameter ``FIXED_WORD`` (default ``16'hDA94``) sets the fixed word.

Port timing
-----------

The logic launches ``tx_d`` on the rising edge of ``tx_ck2``, and ``ser8to4``
takes it anywhere from 0 to 250 ps after that edge at every corner. ``rx_d``
changes 19 ps (ff) to 54 ps (ss) after the rising edge of ``rx_ck2``, so
``des8to16`` captures it on the falling edge, half a 2 GHz period away from
that change.
The captured byte enters the history on the next rising edge, so the word
latency is the same as with a capture on the rising edge and no insertion
delay of the routed clock can split a byte between two words. The capture
flops take their reset from a flop on the rising edge, because ``rx_rst``
would otherwise have half a 2 GHz period from an ``rx_ck1`` edge to reach them.
With the reset released just before a rising edge of ``rx_ck2``, as the divider
release rule makes it, the captured bytes are the same.

Both ``ck1`` clocks are sampled as data on their ``ck2`` clock, as in
``ser16to8``, and must lag the rising edge of ``ck2`` by the divider delay.
``word_transfer`` uses that sample to load the word at the ``rx_ck2`` edge
where ``rx_ck1`` falls, so the word is stable for half a word period on both
sides of the ``rx_ck1`` edge that reads it, whatever the phase of
``des8to16``. That path has half a word period, so ``rx_word`` is registered on
``rx_ck1`` before any logic uses it.

The ``rx_ck1`` tree is far longer than the ``rx_ck2`` tree, because it drives
most of the flops, so a path between the two clocks has much less time than
its nominal period. The slip therefore crosses from flop to flop. The top
registers the slip chosen by training or by the SLIP register on ``rx_ck1``,
and ``des8to16`` takes it into an ``rx_ck2`` flop with no logic in between.
The logic at 2 GHz is the byte capture, the history shift, the slip decode,
the 16-bit select and the word hand-over, each a few gates deep.

No ``rx_ck1`` state does more than about two adder delays of work in one
cycle. Where a result needs more, it is spread over registered states that
the step already passes through, as in the choice of ``code_sweep`` (see
Training), so no step takes a word longer.

Three signals cross between the domains, each from a flop into a two-flop
synchroniser. They are the fixed-word request and the divider-reset request
from RX to TX, and the divider-reset acknowledge from TX to RX. The release
of ``tx_rst`` is synchronised into the RX domain as well, and training
starts 16 words after both resets are low.

Routed logic
------------

The per-bit top goes through the kit's stock flow by one script,
``python3 -m stolvo.flow``, which is the ``flow`` bench. It runs the flow under
``$FLOW_HOME`` with ``flow/config.mk`` and ``flow/constraints.sdc``, and writes
everything into its own run folder. Synthesis uses the slow Liberty, and
placement, the clock tree and routing are repaired at the slow and fast
corners with a 15 ps hold margin. The core is at 45 % utilisation with a
placement density of 0.55, and every cell has two sites of padding in global
placement and one in detailed placement, which cut pin access about eightfold
(failure note on the CPU of the logic's flow). After synthesis the script reads
the constraints onto the netlist at the slow corner and stops on any warning,
so a constraint that matches nothing never reaches the floorplan.

The constraints clock each domain as its divider makes it: ``tx_ck2`` and
``rx_ck2`` at 500 ps, ``tx_ck1`` and ``rx_ck1`` at 1000 ps with a source latency
equal to their measured lag. The TX and RX groups are asynchronous. The
hand-over from ``rx_ck2`` to ``rx_ck1`` gets its hold check one ``rx_ck2`` period
later, because ``word_transfer`` loads the word only where ``rx_ck1`` falls.
Resets, registers and codes have a tenth of a word period on each side. The
5 % derate sits in the constraints, so the flow repairs against it.

.. list-table:: Port timing in the constraints (ps, schematic, deserialiser and TX chain benches)
   :header-rows: 1

   * - Corner
     - ``rx_d`` changes after ``rx_ck2`` rises
     - ``rx_ck1`` lag
     - ``tx_ck1`` lag
     - ``tx_d`` window after ``tx_ck2`` rises
   * - ss
     - 40.2 to 54.1
     - 32.6 to 40.2
     - 46.7 to 54.0
     - 0 to 250
   * - tt
     - 27.1 to 36.4
     - 22.2 to 29.0
     - 29.4 to 35.1
     - 0 to 250
   * - ff
     - 19.3 to 26.4
     - 16.3 to 22.1
     - 19.9 to 24.2
     - 0 to 250

Inside the flow the envelope of ss and ff serves. The timing that the rows judge
comes from standalone OpenSTA on the routed netlist and its extracted
parasitics, one corner at a time, so the divided clocks' latencies never mix
corners. Each run sets the derate to 0.95 early and 1.05 late and reads it back
as the ratio of the data delay of the worst setup and hold paths with and
without it. The tt run gives the lane its insertion delays and judges no row.

.. list-table:: Routed logic with the 5 % derate (flow bench on the inputs of commit 9d8fe75)
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
   * - Worst setup slack, ps
     - 32.9
     - 104.9
     - 145.9
   * - Worst hold slack, ps
     - 34.8
     - 22.2
     - 15.0
   * - ``tx_d`` setup, hold slack, ps
     - 32.9, 179.4
     - 104.9, 122.4
     - 146.1, 89.1
   * - ``rx_d`` setup, hold slack, ps
     - 200.3, 220.9
     - 219.3, 225.9
     - 230.3, 230.2
   * - ``tx_ck2`` insertion, ps
     - 70.0
     - 49.0
     - 36.4
   * - ``tx_ck1`` insertion, ps
     - 172.3
     - 117.7
     - 86.2
   * - ``rx_ck2`` insertion, ps
     - 95.8
     - 67.7
     - 51.3
   * - ``rx_ck1`` insertion, ps
     - 263.2
     - 186.0
     - 142.0

Routing ended with 0 violations and 0 antenna violations, and each run read
back a derate of 5.000 %. The rows take the worst of ss and ff: 0.0329 ns of
setup slack, at ``tx_d`` at ss, and 0.0150 ns of hold slack, at the ``rx_ck1``
sample of ``word_transfer`` at ff. The tt run judges no row. Insertion delays
are the greatest over each tree's sinks. The run took 3,664 CPU s, 3,634 in the
flow, of which detailed routing took 2,922, and 30 in the three timing runs, on
the 8-core machine shared with a lane run and the logic bench (load average 3 to
8). The bench is over the plan's 30 CPU-minutes, which stays open as
``flow_cpu`` (failure note on the CPU of the logic's flow). The routed layout is
``doc/plots/layout.png`` (``make flow-plot``).

The lane clocks its logic through these insertion delays, stated once in
``stolvo/lane.py`` with the run that measured them, and the flow bench fails
when a routed delay moves more than 10 ps from the lane's figure.

Kit's KLayout deck
~~~~~~~~~~~~~~~~~~

``make flow-drc`` runs the kit's deck on the routed GDS of ``make flow`` from a
copy in the run folder that uses two threads. The latch-up rule ACTIVE.LUP.1
took over 14 minutes alone on an earlier route of this logic, so the copy
leaves it out unless ``LATCHUP=1``. It did not run for the figures below.
``python3 -m stolvo.drc_markers`` sorts the markers by cause. The deck runs
hierarchically, so a marker inside a cell of the kit is reported once in that
cell and orientation, and a marker on a grid via in the via cell that the flow
made for it.

.. list-table:: Markers of the kit's deck by cause (make flow-drc on the routed logic of commit 9d8fe75, latch-up rule not run)
   :header-rows: 1

   * - Cause
     - Markers
     - Rules (markers)
     - Kit exception
   * - Inside a kit cell
     - 6
     - GATE.ACTIVE.S.4 (2), LIG.S.4-5 (2), V1.S.4 (2)
     - yes
   * - Cut narrower than the grid's wide strap
     - 5
     - V2.M3.AUX.2 (1), V4.M5.AUX.2 (2), V5.M6.AUX.2 (2)
     - yes
   * - Routing rule the router's technology file does not carry
     - 178
     - (unnamed) (101), M1.S.6 (23), M4.S.3 (2), M4.S.5 (40), V1.S.4 (12)
     - no
   * - All
     - 189
     -
     -

The run took 2,225 CPU s in 79 minutes on two threads at low priority, on the
machine shared with the clean-clone CI run and the stored corner data (load
average up to 14).

The markers inside kit cells are the kit's: they lie in the cells' own
layouts (AO211x2 and DFFHQx4 in both orientations), the same in every instance,
and the Notes on the kit and tools (Flow and tools) report them from a GDS with
each kit cell placed alone. The AUX.2 rules want a
cut exactly as wide as its wire, which the wide straps of the power grid are
not, while every via in the GDS has the size of its LEF. Both are kit
exceptions. The routing markers are the design's own. They break spacing rules
that the router's technology file does not carry (M1.S.2, which the deck writes
under a blank name, M1.S.6, M4.S.3, M4.S.5 and V1.S.4 between router vias).
They stay open in ``signoff/pending`` with their count, 178, and no attempt to
clear them has been made yet. The trial route of an earlier logic at 60 %
utilisation gave 269 markers, 257 of them the design's own.

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/flow_rx_d_clock_name.patch`` is a deliberate test bug that
constrains ``rx_d`` against ``c2``, the deserialiser's name for the 2 GHz clock,
which the constraints of the logic do not define, so both input delays of
``rx_d`` are dropped with a warning. With the patch applied to a copy of the
project, ``python3 -m stolvo.flow`` stopped after synthesis with ``the
constraints read with 2 findings`` and exit code 1, about a CPU-minute in. The
fault is a ``[[fault]]`` of ``signoff/stolvo.toml`` on the row flow_violations.
In the clean-clone CI run of commit 5f9741f the sign-off did not count it as
caught, because the row went from a pass to an error with no value rather than
to a failed value. It stays listed in ``signoff/pending`` until the bench prints
the dropped constraints as a figure that a row judges.

Transmit words
--------------

``prbs9_gen`` follows the transition matrix method of "A Comprehensive Design
Approach for a MZM Based PAM-4 Silicon Photonic Transmitter" (Zhu, Saxena,
Wu), Section III. The serial register for x^9 + x^5 + 1 has stage 1 fed with
stage 5 plus stage 9, and stage 9 is the output. With T its transition
matrix, the state advances by T^16 every word, and word bit i is the last row
of T^i applied to the state. The rows are computed by constant functions, so
no table is generated. Reset loads the state from the parameter ``SEED``,
whose bit k is stage k+1. Its default 0x100 loads stage 9 with 1 and the other
stages with 0, and the first words are then 0x4201, 0x390C and 0xB0D5. An
all-zero ``SEED`` would never leave zero, so it stops the build.

The line carries each word from bit 0 up, so serial bit n after reset is bit
n mod 16 of word n div 16. From 0x100 the run of eight zeros is bits 1 to 8 and
the run of nine ones bits 382 to 390, so the 144 bits from the second word
hold neither. The function ``reset_state_for_span`` of the PRBS module gives
the state whose serial bits in a given span hold both runs, as far from the
span's ends as they can be, and ``lane_logic`` passes its own ``SEED`` on to
the generator. For 144 bits from the second word that is 0x143, the state 363
steps after 0x100, and the ones run is then bits 19 to 27 and the zeros run
bits 149 to 156, three bits from either end. The choice and the RTL are
checked against each other in Icarus, with the bytes of the lane logic built
at 0x143 equal to the Python reference from the same state.

``tx_logic`` sends the fixed word in place of PRBS9 while the request from
the RX domain, after its synchroniser, is high. The generator runs on
meanwhile, so PRBS9 resumes where it would have been. The fixed word is
0xDA94. We chose it from all 16-bit words as one whose 16 rotations all
differ, with eight ones, four ones on each slicer, runs of at most two equal
bits, and the largest distance to its own rotations (every other rotation
differs from it in at least six bits).

``ser16to8`` holds the word in a register clocked by ``ck1`` and sends its two
halves on ``ck2``. A phase flop samples ``ck1`` on every rising edge of
``ck2``, and at the edge after a high sample the low half is loaded, half a
word period away from both updates of the word register.

Receive words
-------------

``des8to16`` shifts each captured byte into a 32-bit history on the rising
edge of ``rx_ck2``. A phase flop, cleared by reset, marks every second cycle,
and on those cycles ``word`` takes the 16 bits of the history that start
``slip`` bits after the oldest. ``word_valid`` is high for the ``ck2`` cycle
after each update. The sixteen slips cover every alignment of the word to the
byte stream.

``des8to16`` registers ``slip`` on ``ck2`` and decodes it to a one-hot select
on the next edge, which drives an AND-OR select of the history. With the
``rx_ck1`` register in the top, a slip change reaches ``rx_word`` four words
after the slip steps, so the discard of the word-boundary step also covers it.

An odd slip moves slicer A to the odd bits of the word, so the top picks each
slicer's bits from ``rx_word`` by the low bit of the slip. It uses a copy of
the slip registered one word after the one sent to ``des8to16``, which still
changes before the first word at the new slip.

PRBS9 checker
-------------

Every other bit of PRBS9 obeys the same recurrence, so each slicer's bits are
PRBS9 again. ``prbs9_check`` keeps the last nine bits of one slicer as the
state of the same register as ``prbs9_gen`` and predicts the slicer's next
eight bits as the last rows of T^9 to T^16 applied to it. Shifting eight bits
into the nine-bit state equals T^8. One instance runs on each slicer, so
errors of slicer A never spoil the prediction of B's bits.

The checker has two modes.

- Seeded from received bits, the state takes the received bits every word. It
  is clean at any slip and after any code change, and each bit error is seen
  up to three times, once in its own word and again in the predictions that
  use it.
- Free-running, the state takes its own predictions, so each bit error counts
  once. A change from the first mode to the second seeds the state from the
  received bits.

Sixteen bits of one slicer over two words that are all 0 or all 1 count as
one error, because PRBS9 never holds them and zero is the fixed point of T.
An all-zero or all-one stream, a dead line or a stuck slicer therefore never
passes, and a free-running checker seeded with zeros never recovers. Each
word gives a registered error figure (bits in error plus the constant span)
and a ones count for each slicer.

Windows and sweeps
------------------

``slicer_window`` adds a slicer's figures over a window. A window starts
together with a code change, discards the words still in the pipeline, and
counts 16 words (64 in the check). In the loopback bench a change of the
bytes on ``rx_d`` reaches the ones figure of the checker five to six words
after the ``rx_ck1`` edge that caused it, depending on the phase of
``des8to16``, through the falling-edge capture, the history, the word, the
hand-over, ``rx_word`` and the checker register. The error figure of a
seeded checker needs one word more, because it predicts from the previous
word. A window therefore counts the figures registered from DISCARD words
after the change, eight at reset.

The discard runs apart from the count, so a sweep does not wait for it. The
sweeps step the code every 19 words whatever the results, and the window of
each code counts while the next code is already applied. Each code therefore
costs 16 counted words and three words that belong to no window, as in the
slice architecture's budgets, and the results come back in code order. With
the reset discard a window ends two words before the first figure of the
next code can reach it. A discard too short counts words of the previous code
and one too long counts words of the next, and either loses a code at one
edge of a clean run. In the loopback bench, whose decisions use the codes of
one byte earlier, discards of 7 and 8 both give the exact runs, while 6 loses
the first code of each run and 9 the last. The reset value of 8 therefore
still holds with one more word of delay in the receiver. Firmware can change
it in the DISCARD register.

Every code moves by exactly one step per word, to a sweep's start, through the
sweep, between the codes that the density search measures and to the chosen
code. ``code_walk`` holds each code and its target.
The trim thermometer is a shift register, so exactly one ``trim`` bit changes
per step and no decoder can glitch.

Training
--------

Training starts 16 words after ``rx_rst`` and ``tx_rst`` are released, from
trim 40 and both references at 32. No step relies on untrained codes being
inside the eye, and no step before the word boundary relies on the slip.

.. list-table:: Training steps
   :header-rows: 1

   * - Step
     - Code of ``step``
     - What it does
     - Budget, words
     - Time-out, words
     - Loopback bench, words
   * - density
     - 1
     - TX sends PRBS9. Each reference scans every fourth code until its ones
       density over 16 words is between 40 and 60 percent, on until it leaves
       those limits, and keeps the middle of the measured codes inside them.
     - 800
     - 1040
     - 307
   * - deskew
     - 2
     - Both checkers seed themselves. The trim sweeps all 81 codes, 16 counted
       words each, and keeps the middle of the longest run clean on both
       slicers.
     - 1800
     - 2340
     - 1631
   * - reference
     - 3
     - Each reference sweeps its 64 codes on its own checker, both in
       parallel, and keeps the middle of its longest clean run. A run cut by
       an end of the ladder is centred on the longer run of the two.
     - 1300
     - 1690
     - 1300
   * - deskew again
     - 4
     - The deskew is repeated with the trained references.
     - 1800
     - 2340
     - 1633
   * - reference again
     - 3
     - The reference sweep is repeated at the trim of the second deskew, and
       its middles are the final references.
     - 1300
     - 1690
     - 1300
   * - divider reset
     - 5
     - The codes are held and the RX divider is reset.
     - 50
     - 65
     - 14
   * - word boundary
     - 6
     - TX sends the fixed word. The slip steps until the word returns 8 times
       in a row. TX then returns to PRBS9.
     - 200
     - 260
     - 159
   * - check
     - 7
     - 64 words at the final codes with both checkers free-running.
     - 100
     - 130
     - 82
   * - total
     -
     -
     - 7350
     -
     - 6426

One word is one ``rx_ck1`` cycle, 1 ns. The last column comes from the
loopback bench described under Verification, whose density windows are 31 and
35 codes wide. The budgets and time-outs are those of the slice architecture,
section Training, with each time-out 30 percent above its budget.

The second reference sweep is not in the architecture's list of steps. A
reference run cut by code 0 of the ladder is centred half the other slicer's
run from its inner edge, and the first sweep runs at the trim of the first
deskew, which the second deskew can move. On the stored corner data of the
slice with ``clock_spine`` the offset bench gave a worst residual of 17.94 mV
at tt with one sweep (clean-clone CI run of commit 72642fc). With the second
sweep it gave 10.35, 9.60, 12.06 and 10.62 mV at tt, ss, ss_cold and ff (runs
``off2_CORNER`` at commit 3e86de2, model and logic on schematic corner data).
The step costs 1300 words of budget, which brings the total
to 7350 words, 7.35 µs of the 10 µs allowed. It reuses the step code of the
reference step, so the registers show 3 during both sweeps.

The density search measures the starting code first. With too many ones it
scans up, with too few it scans down, until a code falls inside the limits,
and then on until the density leaves them. Starting inside, it scans down to
the lower limit and then up from above the starting code. The scans are
coarse. They measure every fourth code from the starting code and always the
end of the range, and between two measured codes the code walks one step per
word. The window of a measured code starts as the code arrives, so each
coarse code costs 23 words, 16 counted, 3 that belong to no window and 4 of
walking.

A density window narrower than four codes can lie between two measured codes.
When a scan crosses from one side of the limits to the other between two
measured codes, the search therefore measures every code between them, one
step at a time and back toward the code it came from. Such a code costs 20
words, since after a single step its window starts one word after the code
arrives. Only when none of them is inside the limits does the search fail.
It fails as well when a scan reaches an end of the range outside the
limits.

The chosen code is the lower middle of the measured codes inside the limits.
Each edge of the window lies at most three codes beyond its last measured
code, so the choice is within two codes of the middle of the whole window.
That is close enough, because the density step only has to bring each
reference inside its eye for the deskew, and the reference step after it
sweeps every code on the slicer's own checker.

The time of the step is bounded whatever the width of the window. The
longest search starts inside a window that covers every code. It measures
code 32, eight coarse codes down to 0, walks up to 36, measures eight more up
to 63 and walks to 31, in 462 words of the loopback bench, 58 percent of the
800-word budget. A search that seeks, or that measures codes one by one
between two coarse codes, measures fewer codes and ends sooner.

The sweeps start from the nearer end of the range, so the walk there is at
most half the range. Each keeps the longest clean run in sweep order, and a
run that touches an end of the sweep counts by its observed length. A trim run
that touches an end is flagged in the STATUS register. The chosen code is the
lower middle of the run.

``code_sweep`` chooses over three registered states after the last window, so
that none of them holds more than two adder delays.

.. list-table:: States of ``code_sweep``
   :header-rows: 1

   * - State
     - What it does
   * - IDLE
     - waits for the start of its step
   * - WALK
     - walks to the end code of the sweep nearer the present code
   * - SWEEP
     - steps the code every 19 words and follows the clean runs as the windows end
   * - CHOOSE
     - registers the first and last codes and half the length of the longest run
   * - PAIR
     - registers the middle, waiting in a reference sweep until the other sweep has measured every code
   * - RESULT
     - sets the target to the middle, and the failure, margin and end flags
   * - RETURN
     - waits until the code reaches the middle
   * - FINISHED
     - holds ``done`` until the step ends

The reference sweeps wait for each other before they choose. A slicer whose
offset puts its threshold inside the eye at code 0 (or code 63) sees a run cut
by the ladder, and the middle of that run lies off the eye centre by half the
part cut away. Both slicers sample the same line at the same trim, so their
eyes are equally high in codes within a few percent, and the longer of the two
runs gives that height. A run that touches one end of the ladder, and is
shorter than the other slicer's, is then centred half that length from its
inner edge. With both runs cut the longer one is only a lower bound of the eye
height, and both choices can lie off their centres. The ladder reaches above
the eye at every corner, so in practice only runs cut at code 0 occur, by
slicers whose offset exceeds the lowest clean threshold (about 30 mV at tt and
ff). A whole run keeps its middle, and the margin rule is applied to the code
chosen.

The divider-reset step raises a request that ``divider_reset`` takes in the
TX domain. It drives ``rx_div_rst`` high for 4 ``tx_ck1`` cycles, waits 4
more while the RX clocks restart, and raises the acknowledge. The sequencer
drops the request when the acknowledge arrives, and ``divider_reset`` drops
the acknowledge in turn. The RX clocks stop while ``rx_div_rst`` is high, and
the RX logic simply resumes when they return.

In the word-boundary step the sequencer waits 16 words for the fixed word to
arrive. A wrong slip shows a rotation of the fixed word, which never equals
it, so the slip steps on the first mismatch and the discard passes before the
next comparison. In the check step the checkers seed themselves for 16 words
while PRBS9 returns, then run free over the 64 counted words.

Lock and failure
----------------

Lock is granted only with margin. The trim run of the second deskew must hold
at least MARGIN clean codes on each side of the chosen code, each reference
run at least two clean codes on each side of its chosen reference, and the
64-word check must be clean on both slicers. A step that misses its rule ends
training with the failure flag set, and ``locked`` never rises. The failed
step and the cause are kept in the FAILURE register.

.. list-table:: Failure causes
   :header-rows: 1

   * - Cause
     - Meaning
   * - 1
     - the step timed out
   * - 2
     - no reference code with a ones density of 40 to 60 percent
   * - 3
     - no trim code clean on both slicers
   * - 4
     - no clean reference code
   * - 5
     - a reference run with fewer than two clean codes on a side of its choice
   * - 6
     - a trim run with fewer than MARGIN clean codes on a side of its choice
   * - 7
     - errors in the 64-word check

After lock both checkers keep running free, and the error counts accumulate
from the start of the check until firmware clears them.

Register map
------------

Registers are read through ``reg_rdata``, which leaves a flop and shows the
register that ``reg_addr`` named at the previous rising edge of ``rx_ck1``.
They are written on the rising edge of ``rx_ck1`` while ``reg_we`` is high.
Bits not listed read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x0
     - CONTROL
     - read, write
     - [0] hold, [1] fixed word in hold, [2] free-running checkers in hold
     - 0
   * - 0x1
     - STATUS
     - read
     - [3:0] step, [4] locked, [5] failed, [6] codes at their targets, [7] trim run touches an end
     - 0
   * - 0x2
     - TRIM
     - read, write in hold
     - [6:0] trim code in use; a write sets the target, at most 80
     - 40
   * - 0x3
     - REF_A
     - read, write in hold
     - [5:0] reference code of slicer A
     - 32
   * - 0x4
     - REF_B
     - read, write in hold
     - [5:0] reference code of slicer B
     - 32
   * - 0x5
     - SLIP
     - read, write in hold
     - [3:0] slip in use
     - 0
   * - 0x6
     - MARGIN
     - read, write
     - [6:0] clean trim codes needed on each side of the chosen trim
     - 9
   * - 0x7
     - ERRORS_A
     - read, a write clears
     - [15:0] saturating error count of slicer A
     - 0
   * - 0x8
     - ERRORS_B
     - read, a write clears
     - [15:0] saturating error count of slicer B
     - 0
   * - 0x9
     - TRIM_RUN
     - read
     - [6:0] first code and [15:8] length of the chosen trim run
     - 0
   * - 0xA
     - REF_A_RUN
     - read
     - [5:0] first code and [14:8] length of the chosen run of slicer A
     - 0
   * - 0xB
     - REF_B_RUN
     - read
     - [5:0] first code and [14:8] length of the chosen run of slicer B
     - 0
   * - 0xC
     - FAILURE
     - read
     - [3:0] step that failed, [7:4] cause
     - 0
   * - 0xD
     - WORDS
     - read
     - [15:0] words spent in training, saturating
     - 0
   * - 0xE
     - DISCARD
     - read, write
     - [4:0] words discarded after a code or slip change
     - 8

Firmware writes MARGIN from the trim map before training starts, as the number
of trim codes that span 0.15 UI (9.4 ps) at the mean step of the trim. The
reset value of nine codes spans 0.11 UI at ff, 0.13 UI at tt and ss_cold and
0.16 UI at ss (mean steps of 0.78 ps at ff, 0.89 at tt, 0.93 at ss_cold and
1.13 at ss, from the trim ranges of the trim bench, the same in the clean-clone
CI runs of commits 78810fe and 625daad, schematic), less than 0.15 UI except at
ss, so firmware must write MARGIN. In training the code registers follow the
codes, so setting hold leaves every code where it is.

Hold mode
---------

Writing 1 to CONTROL[0] stops training and keeps it stopped (``step`` reads
10). The code registers then set the targets, and each code walks there one
step per word, so the lane can load the trained codes and the slip without
any training. CONTROL[1] sends the fixed word and CONTROL[2] makes both
checkers run free, seeded from the received bits when it is set. In hold the
error counts accumulate until cleared. Writing 0 to CONTROL[0] restarts
training from the density step.

Co-simulation wrappers
----------------------

``benches/logic/lane_tx.sv`` and ``benches/logic/lane_rx.sv`` are bench-only
tops for d_cosim with Icarus. They use ``prbs9_gen``, ``ser16to8`` and
``des8to16``, whose ports are unchanged. Each has one input vector and one
output vector, and d_cosim maps the first node of a vector in the instance
line to the most significant bit. Both wrappers keep the last known level of
each input bit, because ``adc_bridge`` passes through x on every edge and a
clock going 0, x, 1 would clock the logic twice. The d_cosim model needs
``delay=1p``, since its default output delay is 1 ns. ngspice 45 crashes with
a second d_cosim instance in the same run, so the lane deck needs one
instance whose top instantiates both wrappers.

Verification
------------

Every module passes ``make rtl``, which synthesises each module and the top
with ``yosys -p "read_slang --top X rtl/*.sv; synth -top X"`` and fails on any
latch cell or on a ``check -assert`` finding. A module with a deliberate latch
was run through the same command and failed it. Synthesis of the top gives
6546 generic cells, 905 of them flip-flops (yosys 0.69, RTL of commit
4a08e8e). Every file compiles in Icarus Verilog 13 with ``-g2012 -Wall``
without a warning, and slang reports no warning.

``tests/test_rtl.py`` runs the Icarus testbenches in ``tests/rtl/``. The
checker results are compared word by word with a model of the checker in the
test, built from the transition matrix of ``stolvo/prbs.py``.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - generator against the serial reference
     - RTL, Icarus, ``prbs9_gen_tb``
     - 96 of 96 words equal
   * - ser16to8 into des8to16 with ``ck1`` 20 ps after ``ck2`` and 180 ps of line delay
     - RTL, Icarus, ``loopback_tb``
     - at every slip s, received word 3 + k equals sent bits 16k + s onward
   * - checker on PRBS9 at bit offsets 0 to 15
     - RTL, Icarus, ``check_tb``
     - no error after the second word on either slicer, at every offset
   * - 10 single errors on one slicer, free-running
     - RTL, Icarus, ``check_tb``
     - exactly 10 on that slicer and 0 on the other, for bits 0 and 6 (A) and 5 (B)
   * - 15 single errors on slicer A, seeded from received bits
     - RTL, Icarus, ``check_tb``
     - each word equal to the model, more than 15 in all on A, 0 on B
   * - slicer A stuck at 0 and at 1
     - RTL, Icarus, ``check_tb``
     - at least one error in every word on A, none on B
   * - all-zero seed, then free run
     - RTL, Icarus, ``check_tb``
     - errors in every word on both slicers
   * - fixed word and return to PRBS9
     - RTL, Icarus, ``tx_tb``
     - 0xDA94 repeated, 16 distinct rotations, PRBS9 resumes at its own index
   * - unknown outputs after reset
     - RTL, Icarus, ``logic_reset_tb``
     - 0 in 400 checks of every output (200 cycles of each 2 GHz clock, every register address), and 54744 unknown bits when reset is skipped
   * - both reference sweeps, started at codes 0 and 32 and the reverse, each
       clean over a set band of codes
     - RTL, Icarus, ``code_sweep_pair_tb``
     - whole runs keep their middles. A run cut at code 0 or 63 is centred half
       the other slicer's length from its inner edge, whichever sweep ends first.
       With both cut the longer run sets the height, a centre below the ladder
       fails the margin, and a slicer never clean fails alone
   * - training on an ideal loopback
     - RTL, Icarus, ``training_tb``
     - lock, trim 42, ref_a 30 and ref_b 40 (the middles of the set windows), 200 of 200 words aligned after lock, no error, no code step above one

``training_tb`` closes the loop with a behavioural receiver in the testbench,
not the link model. Each slicer reads 1 with its reference below a set
density window and 0 above it, the sent bit inside a set clean window of trim
and reference codes, and the sent bit with one flip in four elsewhere. The
decisions of a byte use the codes of one byte earlier. The RX clocks stop
while ``rx_div_rst`` is high and restart 187 ps after it falls, which moves
the byte boundary. Slicer A has its density window at references 14 to 44
and is clean for trim 22 to 58 and reference 20 to 40. Slicer B has its
density window at 22 to 56 and is clean for trim 26 to 62 and reference 30 to
50, so the references must train to different codes. The random flips come
from a fixed seed.

.. list-table:: Training cases of the loopback bench
   :header-rows: 1

   * - Case
     - Result
   * - open windows, and again with another line delay and no phase change at the divider reset
     - lock with the codes above, a different slip, all words aligned
   * - density windows of slicer A above code 32 and of slicer B below it
     - lock, with A seeking up and B seeking down, ref_a 47 and ref_b 16
   * - hold, with trim 10, ref_a 5, ref_b 60 and slip 9 written
     - codes reach those values one step per word, no training
   * - the same hold, then hold cleared
     - training restarts from the held codes and locks with the codes above
   * - dead line
     - failure in density, cause 2
   * - slicer B stuck at 0
     - failure in density, cause 2
   * - trim window of slicer A narrowed to 22 to 36 (11 codes clean on both)
     - failure in deskew again, cause 6
   * - reference window of slicer A narrowed to 27 to 30
     - failure in reference, cause 5
   * - density windows of both slicers over every code
     - density step of 462 words ending at references 31, then lock with the codes above
   * - density and clean windows of slicer B over every code
     - lock with trim 40, ref_a 30 and ref_b 31, every step within its budget
   * - density windows of slicer A at 37 to 38 and of slicer B at 25 to 26, between measured codes
     - density step ending at references 37 and 25, then failure in deskew, cause 3, as reference 25 lies outside the clean window of B
   * - density of slicer B from all ones to all zeros between codes 39 and 40
     - failure in density, cause 2
   * - one bit flipped in one byte of 4 on average during the word-boundary step
     - time-out in word boundary after 261 words, cause 1
   * - one bit flipped in one byte of 40 on average during the check
     - failure in check, cause 7

The closed-loop bench around the link model, with the corner data, is a
separate harness and is not described here.
