Transistor lane
===============

The lane bench carries PRBS9 words from the TX logic through the whole transistor
slice, the pads and the 2 mm channel with both neighbours switching, and back to
the RX logic, at 16 Gb/s, on the codes that the real logic found on the link model
of the same corner. It is the bench ``lane`` of ``signoff/stolvo.toml``, run by
``python3 -m stolvo.lane --bench lane`` at each corner, and ``make lane`` runs it
at tt. The bench ``blocks`` runs the same script up to the trained codes. The
bench ``lane_long`` compares 1024 bits, two whole PRBS9 periods, and runs outside
CI through ``make lane-long`` at ss, ss_cold and ss with every wire load doubled.

Sequence
--------

1. The bench makes its own block runs at the corner (``stolvo.blocks``, described
   in Block characterisation), which give the edge and coupled responses, the trim
   and reference maps and the timing of the clocks, from the netlist of the cells
   through the sign-off header. The blocks and lane benches share no run and keep
   no result between runs.
2. The link model (Link model) is built from them, and the logic top is trained
   on it in Icarus through cocotb (Training bench). A corner whose training does not
   lock ends here with an error, because it has no trained codes.
3. A short operating point of ``ref_ladder`` on ``vdd_rx`` and of ``clock_rx``, at
   the trained codes, gives ``.ic`` presets for the ladder taps, both selector
   trees and references, the code and trim lines and the clock receiver's
   self-bias. Without that operating point the code and trim lines are preset
   alone and the references start at 0 V.
4. The plan fixes, from the block runs' timing and the trained codes, the resets,
   the compared words, the PRBS9 reset state and the stop of the deck (Timeline).
5. The lane deck runs from power-up with the trained codes on kit tie cells.

Deck
----

Every block of the data path and the clock path is its transistor subcircuit,
with this bit's ``delay_trim`` at the far tap of ``clock_spine``.
The bench around the slice holds:

- the four quarter-rate phases and ck8, from tanh edges with the mid-swing slope
  of a 15 ps ramp through a pair of kit inverters each, into the slice's own pin
  buffers,
- the TX divider reset and the RX divider reset, each on its own node, at the
  instants of the Timeline,
- the trained codes on kit tie cells,
- two aggressor lines, each with its own predriver and driver copy, driven by
  PRBS7 patterns of different seeds through kit inverters,
- the logic (``prbs9_gen`` at the planned reset state, ``ser16to8`` and
  ``des8to16`` at the trained slip) in one d_cosim instance
  (``benches/logic/lane_logic.sv``), clocked through the routed insertion delays
  described below. Every ``rx_d`` bit reaches it through a kit inverter pair and
  an adc_bridge, and every ``tx_d`` bit leaves it through a dac_bridge, 1 kohm and
  a kit inverter pair, with 2 fF of wire on each bridge net. The clocks go
  straight from the slice into the adc_bridge, each loaded by a kit inverter,
  because an inverter pair in front of the bridge would add its own delay to the
  tree. The bridge settings are those of the failure note "XSPICE bridges into
  transistor gates".

Every bench source is a behavioural source with tanh edges, as in the block runs,
because the corners of PWL and PULSE sources are breakpoints that cut the time
step. The transient uses KLU with a maximum step of 2.5 ps and ``set xtrtol=7``,
keeps only the vectors that the bench reads, and ends with ``rusage traniter
accept rejected``, whose lines give the time points and Newton iterations.

Logic clocks
------------

We clock the logic as the routed logic will be clocked. Each of ``tx_ck2``,
``tx_ck1`` and ``rx_ck2`` reaches the d_cosim model through its own adc_bridge,
whose delay is 1 ps plus the insertion delay of its routed tree. The model's own
insertion parameters are built at 0. A transport delay inside the model left
Icarus ahead of ngspice after a rejected time step (failure note on the lane
stopped by a step back of the Icarus shim). ``tx_d`` therefore launches one ``tx_ck2`` insertion delay after
the simulated ``tx_ck2`` rise, and ``des8to16`` takes ``rx_d`` one ``rx_ck2``
insertion delay after the simulated ``rx_ck2`` fall. The delays come from the
table ``ROUTED_INSERTION_PS`` in ``stolvo.lane``, keyed by the flow's timing
corner (ss_cold uses ss), and are rounded to the logic's 1 ps time step. They
are the greatest insertion delays of the routed logic, from the flow bench on
the inputs of commit 9d8fe75 (slice logic notes, Routed logic).

.. list-table:: Clock insertion delays of the routed logic
   :header-rows: 1

   * - Clock
     - tt, ps
     - ss, ps
     - ff, ps
   * - ``tx_ck2``
     - 49.0
     - 70.0
     - 36.4
   * - ``tx_ck1``
     - 117.7
     - 172.3
     - 86.2
   * - ``rx_ck2``
     - 67.7
     - 95.8
     - 51.3
   * - ``rx_ck1``
     - 186.0
     - 263.2
     - 142.0

The lane clocks nothing on ``rx_ck1``, whose delay is listed for the flow bench,
and the flow bench fails a routed delay more than 10 ps from the table
(``INSERTION_WINDOW_PS``). A delay above 250 ps stops the lane, because the read
of ``rx_d`` after the falling edge of ``rx_ck2`` would then meet the byte that
follows.

``ser16to8`` also samples ``ck1`` as data on ``ck2``. In the routed logic that
sample is a path from the ``tx_ck1`` port, which the flow must hold past the
``tx_ck2`` tree edge so that it takes the level from before the ``tx_ck2`` edge.
The model gives the same level by feeding ``ser16to8`` the tree copy of ``ck1``,
which holds only while the ``ck1`` tree edge trails the ``ck2`` tree edge. The
lane measures the divider delay from each ``tx_ck2`` rise to the ``tx_ck1`` edge
after it (``tx_ck1_lag_ps``) and fails when that lag plus the ``tx_ck1``
insertion delay does not exceed the ``tx_ck2`` insertion delay. When the lag is
shorter than the ``tx_ck2`` insertion delay, the lane prints how far the routed
path must be held beyond its hold time.

Before the routed figures existed, the table held estimates from a trial route
(``tx_ck2``, ``tx_ck1`` and ``rx_ck2`` at 30, 35 and 55 ps at tt and 40, 45 and
75 ps at ss). With those the runs ``build/signoff/lane_tt_ins`` and
``build/signoff/lane_ss_ins`` of the lane bench, made at commit e35c95d on the
schematic, compared 144 bits each without an error, with all 22 ``rx_d`` bytes as
the model frames them. They give the figures below. The lanes of the clean-clone
CI run use the routed delays above (README, Results).

.. list-table:: Lane with the trial route's insertion delays, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - ``tx_ck1`` lag after ``tx_ck2`` at the ports, ps
     - 29.3
     - 46.7
   * - logic's ``tx_ck2`` and ``rx_ck2`` edges after the simulated ones, ps
     - 32.2 and 58.3
     - 42.8 and 78.4
   * - eye height and width
     - 349.1 mV, 0.766 UI
     - 209.1 mV, 0.635 UI
   * - CPU of the whole run, s
     - 1692
     - 1546

At tt the divider moves ``tx_ck1`` 29 ps after ``tx_ck2``, inside the routed
49 ps ``tx_ck2`` tree, so the path from the ``tx_ck1`` port to the ``ck1`` sample
of ``ser16to8`` must be held past that tree for the sample to take the level
from before the ``tx_ck2`` edge. The constraints carry the measured lag, and the
flow's hold repair meets it at every corner (slice logic notes, Routed logic).

Timeline
--------

Every release comes as early as the clocks allow, and the run stops once the
last compared word is logged. The clocks start at 0.5 ns.

- The TX divider reset is released at 0.6875 ns, while ``ck4_0`` is low after its
  first rise. The first ``tx_ck2`` edge after it comes from the block run of the
  TX clock, so nothing in the lane assumes the divider's latency, and the lane
  checks every simulated ``tx_ck2`` edge against it.
- The TX logic is released half a ``ck2`` period after the tree edge of that
  first edge, which resets it with ``tx_ck1``. PRBS9 word 0 loads on the
  ``tx_ck1`` edge of the third ``tx_ck2`` edge and leaves as bytes 3 and 4, so
  serial bit 24 is the first PRBS9 bit on the line. The lane checks that the first sent word left there.
- The RX divider reset is released midway between a ``ckp`` rise and the next
  ``ckn`` rise, at the first such instant after 1.5 ns whose first sample keeps
  the model's place in the 16-sample word, for the reason given in the failure
  note "RX divider release and the trained slip". The slicer clocks run from
  about 1.2 ns at ss (failure note "RX divider released before the forwarded
  clock ran"), and the word phase puts the release between 1.9 and 2.1 ns at
  every corner run.
- The RX logic is released two samples before the tree edge of the third
  ``rx_ck2`` rise after the divider release, after two rises in reset. An even
  count keeps the word phase that training found.
- ``des8to16`` loads a word on every other ``rx_ck2`` rise from the bytes it
  captured four to one rises before, and logs it on the next rise. The first
  compared word is the first whose bytes were all captured out of reset and whose
  bits are all PRBS9, and the words on the next eight loading rises follow it, 144
  bits in all. The plan checks that each of them holds 16 consecutive serial bits
  that start on a sent word.
- The run stops one ``rx_ck2`` insertion delay and 100 ps after the sample at
  which the ``rx_ck2`` rise that logs the last compared word is due, plus one
  sample.

The PRBS9 reset state is the one that puts the run of nine ones and the run of
eight zeros inside the compared bits (``prbs.reset_state_for_span``), and the
logic is built with it as ``SEED``. ``bits_before_compared`` is the boundary of
the first compared bit at the pad in UI from the start of the run, at most 60.

Checks and figures
------------------

- The ``tx_ck2`` edges of the deck must lie within 2 ps of those of the block run,
  because the model's serial timing rests on them and ``tx_d`` launches one
  insertion delay after them (``tx_launch_error_ps``).
- The edges that the logic's flops saw must lie between 1 ps before and 8 ps
  after one insertion delay from the simulated edge, on the ``tx_ck2`` rises
  that launched a byte and the ``rx_ck2`` rises that loaded a word
  (``logic_delay_tx_ck2_ps`` and ``logic_delay_rx_ck2_ps``, means). The 8 ps
  cover the adc_bridge, which takes an edge at 45 or 55 % of vdd, and the
  logic's 1 ps time step. The insertion delays in use are printed as
  ``insertion_tx_ck2_ps``, ``insertion_tx_ck1_ps`` and ``insertion_rx_ck2_ps``.
- The RX divider release must fall at least 10 ps from the ``ckp`` edge before it
  and the ``ckn`` edge after it, and the first ``rx_ck2`` rise after it within two
  samples of the one the plan counts from.
- Every ``rx_d`` byte read after the RX logic release, one ``rx_ck2`` insertion
  delay after each ``rx_ck2`` fall, must hold the slicer decisions that the
  model's framing puts into it (decisions read 45 ps after each slicer clock).
- The words that ``des8to16`` loads on the planned rises are compared end to end
  with the sent words at the trained slip (``bits_compared``, ``bit_errors``).
  Only whole-word shifts are searched, so a slip or framing that differs from the
  model's shows as errors. Fewer compared bits than asked fail the lane.
- The pad is decoded at its best phase on every compared bit, and TX errors (pad
  against sent) are printed apart from RX errors (received against pad), counted
  on all compared bits.
- ``run_ones_covered`` and ``run_zeros_covered`` are the longest runs in the sent
  bits of the compared words. A run shorter than PRBS9's nine ones or eight zeros
  fails the lane.
- Each slicer's eye is taken on its own clock instants against its own reference
  (Lane measurements), over every bit it decides from the first PRBS9 bit at the
  pad to the end of the run, less the last UI that the width scan needs. The lane
  prints the number of decisions behind each eye (``eye_decisions_a``,
  ``eye_decisions_b``), both slicers, their margins to their references, and the
  worse height and width as ``eye_height_mv`` and ``eye_width_ui``. The model's
  eye on the very same bits and instants gives ``height_vs_model_pct`` and
  ``width_vs_model_pct``.
- Energy is the charge from ``vdd_tx`` and ``vdd_rx`` and a sixteenth of the
  charge from ``vdd_clk_tx`` and ``vdd_clk_rx``, over the compared bits at the pad,
  per bit at 16 Gb/s, and each domain is printed apart.
- ``time_points``, ``rejected_time_points`` and ``newton_iterations`` come from
  the deck's log, and a log without them fails the lane. ``cpu_s_block_runs``,
  ``cpu_s_deck`` and ``cpu_s_per_bit`` give the cost of the block runs and the
  deck, and ``cpu_s`` that of the whole run.

Results
-------

The figures of the present cells, after the third attempt at the slicer clock
spacing, come from the clean-clone CI run of commit 5616642 and ``make wire2x``,
and are given in the datasheet (Margins at nominal and doubled wire loads) with
the long PRBS9 runs. The runs below were made on earlier cells.

The runs ``build/signoff/lane_CORNER`` were made at commit 7679d36 with
``signoff sim signoff/stolvo.toml lane --corner CORNER --out
build/signoff/lane_CORNER``, at the nominal wire loads, on the redesigned
``clock_spine``, tt and ss side by side and then ss_cold and ff. Every corner
compared 144 bits from the first PRBS9 word without an error, with no TX or RX
error on any of the 144 bits at the pad, both longest PRBS9 runs in the compared
bits, and all 22 ``rx_d`` bytes after the RX logic release as the model frames
them. Every row of the lane is met at every corner. The codes come from the
logic trained on the link model of the corner, the eyes, margins and energy from
the transistor lane.

.. list-table:: Lane at the nominal wire loads, eye over every decided bit
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - trained trim, references A and B, slip
     - model and logic
     - 40, 23 and 23, 6
     - 46, 24 and 23, 5
     - 14, 22 and 22, 6
     - 63, 30 and 30, 6
   * - eye at 1e-15 (2 mV and 0.5 ps rms), UI
     - model
     - 0.576
     - 0.324
     - 0.375
     - 0.623
   * - bits compared, bit errors, TX and RX errors
     - schematic
     - 144, 0, 0 and 0
     - 144, 0, 0 and 0
     - 144, 0, 0 and 0
     - 144, 0, 0 and 0
   * - runs of ones and zeros in the compared bits
     - schematic
     - 9 and 8
     - 9 and 8
     - 9 and 8
     - 9 and 8
   * - decisions behind the eye, slicer A and B
     - schematic
     - 92 and 91
     - 92 and 92
     - 92 and 91
     - 92 and 91
   * - eye height, slicer A and B, mV
     - schematic
     - 289.7 and 309.9
     - 182.2 and 187.3
     - 204.3 and 207.7
     - 340.4 and 370.0
   * - eye width, slicer A and B, UI
     - schematic
     - 0.770 and 0.808
     - 0.581 and 0.615
     - 0.644 and 0.653
     - 0.817 and 0.843
   * - slicer A margin to ones and zeros, mV
     - schematic
     - 140.8 and 148.9
     - 80.0 and 102.2
     - 95.2 and 109.1
     - 142.5 and 197.9
   * - slicer B margin to ones and zeros, mV
     - schematic
     - 162.1 and 147.8
     - 88.8 and 98.5
     - 99.1 and 108.6
     - 171.1 and 199.0
   * - model eye height, slicer A and B, mV
     - model
     - 290.6 and 309.7
     - 177.4 and 176.3
     - 199.9 and 203.2
     - 345.4 and 368.3
   * - model eye width, slicer A and B, UI
     - model
     - 0.752 and 0.781
     - 0.576 and 0.617
     - 0.628 and 0.630
     - 0.793 and 0.797
   * - worse height and width against the model, %
     - schematic and model
     - 0.3 and 2.3
     - 2.6 and 0.8
     - 2.2 and 2.5
     - 1.5 and 3.0
   * - energy, TX, RX, TX clock and RX clock, pJ/bit
     - schematic
     - 0.0462, 0.0533, 0.0047, 0.0053
     - 0.0401, 0.0491, 0.0035, 0.0049
     - 0.0388, 0.0372, 0.0035, 0.0046
     - 0.0510, 0.0743, 0.0057, 0.0061
   * - energy, pJ/bit
     - schematic
     - 0.1095
     - 0.0976
     - 0.0841
     - 0.1371
   * - bits before the compared bits, simulated bits
     -
     - 46, 230
     - 47, 231
     - 47, 230
     - 46, 229
   * - deck, time points (rejected) and Newton iterations
     -
     - 6052 (167), 26174
     - 5961 (32), 24196
     - 5955 (35), 24644
     - 6675 (1045), 33155
   * - CPU s of the block runs, the deck and the whole run
     -
     - 497, 993, 1500
     - 522, 915, 1447
     - 438, 868, 1314
     - 527, 1198, 1730


The worse slicer is A at every corner, in height and in width. The releases of
the RX divider and logic at each corner are in the table below, with the TX
divider at 0.6875 ns everywhere.

.. list-table:: Timeline of the runs, ns
   :header-rows: 1

   * - Event
     - tt
     - ss
     - ss_cold
     - ff
   * - TX logic released
     - 1.075
     - 1.101
     - 1.096
     - 1.059
   * - RX divider released
     - 1.926
     - 2.023
     - 1.957
     - 1.896
   * - RX logic released
     - 3.082
     - 3.180
     - 3.113
     - 3.052
   * - first compared bit at the pad
     - 2.876
     - 2.924
     - 2.911
     - 2.847
   * - stop
     - 14.370
     - 14.467
     - 14.400
     - 14.339

Taken afterwards from the waves of the same runs with the same functions, the
eye over the 72 decisions per slicer that fall in the compared words is wider
than the eye over all of them in four cases: slicer A at tt (0.781 against 0.770
UI), slicer B at ss (0.644 against 0.615 UI), slicer A at ss_cold (0.670 against
0.644 UI and 207.5 against 204.3 mV) and slicer A at ff (0.821 against 0.817
UI). The other cases are equal. Counting every decision therefore narrows the
eye, and the rows still hold at ss and ss_cold.

With every wire load doubled, ss and ss_cold were run at commit f458b12, whose
lane code is that of 7679d36, with ``--at wire_scale=2`` into
``build/signoff/lane_wire2x_ss`` and ``build/signoff/lane_wire2x_ss_cold``, side
by side. Both compared 144 bits without an error, with both longest runs and
every ``rx_d`` byte as the model frames it, and every lane row is met. The
tightest figure is slicer A at ss, 159.6 mV and 0.582 UI against 120 mV and
0.55 UI.

.. list-table:: Lane with every wire load doubled, eye over every decided bit
   :header-rows: 1

   * - Figure
     - Source
     - ss
     - ss_cold
   * - trained trim, references A and B, slip
     - model and logic
     - 29, 22 and 22, 5
     - 43, 21 and 21, 5
   * - eye at 1e-15 (2 mV and 0.5 ps rms), UI
     - model
     - 0.313
     - 0.386
   * - bits compared, bit errors, TX and RX errors
     - schematic
     - 144, 0, 0 and 0
     - 144, 0, 0 and 0
   * - runs of ones and zeros in the compared bits
     - schematic
     - 9 and 8
     - 9 and 8
   * - decisions behind the eye, slicer A and B
     - schematic
     - 92 and 92
     - 92 and 92
   * - eye height, slicer A and B, mV
     - schematic
     - 159.6 and 164.5
     - 181.4 and 183.7
   * - eye width, slicer A and B, UI
     - schematic
     - 0.582 and 0.588
     - 0.639 and 0.646
   * - slicer A margin to ones and zeros, mV
     - schematic
     - 87.6 and 72.0
     - 91.8 and 89.6
   * - slicer B margin to ones and zeros, mV
     - schematic
     - 84.5 and 80.0
     - 89.2 and 94.4
   * - model eye height, slicer A and B, mV
     - model
     - 150.3 and 161.8
     - 172.6 and 185.8
   * - model eye width, slicer A and B, UI
     - model
     - 0.602 and 0.633
     - 0.646 and 0.665
   * - worse height and width against the model, %
     - schematic and model
     - 5.8 and 3.4
     - 4.9 and 1.1
   * - energy, TX, RX, TX clock and RX clock, pJ/bit
     - schematic
     - 0.0431, 0.0522, 0.0036, 0.0066
     - 0.0418, 0.0530, 0.0035, 0.0063
   * - energy, pJ/bit
     - schematic
     - 0.1055
     - 0.1046
   * - bits before the compared bits, simulated bits
     -
     - 47, 232
     - 47, 232
   * - deck, time points (rejected) and Newton iterations
     -
     - 5999 (37), 24155
     - 6026 (49), 24670
   * - CPU s of the block runs, the deck and the whole run
     -
     - 499, 946, 1454
     - 469, 946, 1423


The lane was not run at tt or ff with doubled wire loads on this timeline, and
``make lane-long`` was not run.

Earlier runs
~~~~~~~~~~~~

The runs below were made on earlier cells and the earlier timeline, which
compared 128 bits from 6.6 ns and took each eye over the decisions that fell in
the compared words. They are kept for the figures that the datasheet quotes.

The runs ``build/signoff/new_lane_CORNER`` were made at commit 5c3e3d5 with
``signoff sim signoff/stolvo.toml lane --corner CORNER --at wire_scale=1``, on the
divider ladder and the slvt ``clock_buf``. Every corner locked and compared 128
bits without an error, with no TX or RX error at the pad, and every ``rx_d``
byte held the decisions that the model's framing puts into it. The codes come
from the logic trained on the link model of the corner, and the eyes, margins
and energy from the transistor lane.

.. list-table:: Earlier lane at the nominal wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - trained trim, references A and B, slip
     - model and logic
     - 62, 23 and 23, 6
     - 27, 23 and 23, 6
     - 39, 21 and 22, 6
     - 28, 27 and 27, 5
   * - training time, µs
     - model and logic
     - 4.899
     - 4.976
     - 5.057
     - 5.204
   * - eye at 1e-15 (2 mV and 0.5 ps rms), UI
     - model
     - 0.576
     - 0.324
     - 0.368
     - 0.668
   * - bits compared, bit errors
     - schematic
     - 128, 0
     - 128, 0
     - 128, 0
     - 128, 0
   * - eye height, slicer A and B, mV
     - schematic
     - 315.6 and 301.7
     - 183.0 and 190.7
     - 189.3 and 193.9
     - 386.9 and 404.0
   * - eye width, slicer A and B, UI
     - schematic
     - 0.811 and 0.802
     - 0.605 and 0.620
     - 0.667 and 0.655
     - 0.882 and 0.865
   * - slicer A margin to ones and zeros, mV
     - schematic
     - 169.3 and 146.3
     - 98.2 and 84.7
     - 106.0 and 83.3
     - 191.4 and 195.5
   * - slicer B margin to ones and zeros, mV
     - schematic
     - 145.1 and 156.7
     - 85.6 and 105.1
     - 85.3 and 108.6
     - 222.1 and 181.9
   * - worse height and width against the model, %
     - schematic and model
     - 0.0 and 5.9
     - 2.7 and 9.3
     - 3.7 and 8.5
     - 0.4 and 3.6
   * - energy, pJ/bit
     - schematic
     - 0.1168
     - 0.0906
     - 0.0894
     - 0.1217
   * - deck, time points and CPU s per simulated bit
     -
     - 6350, 3.66
     - 6211, 3.57
     - 6241, 3.70
     - 7030, 5.00
   * - whole run and block runs, CPU s
     -
     - 1314, 422
     - 1334, 465
     - 1338, 436
     - 1720, 506

The lower eye is slicer B's at tt and slicer A's at the other corners.

At ss_cold the log of the preset operating point held a singular-matrix warning
from a selector tree. The lane then counted such a warning as a failure even
though gmin stepping completed, so that lane started its references at 0 V. It
still passed every check above, and its eye lies within 3.7 % of the model's in
height. The presets now accept the warning once gmin stepping completes, as the
block runs do, and the ss_cold lane with them (run ``check_lane_ss_cold``)
presets the references to 150.8 and 158.0 mV.

Commit 5c3e3d5 predates the deck that keeps only the vectors it reads, so these
runs kept every vector, which costs about 1 % of the CPU time (see Cost).

With every wire load doubled (``--at wire_scale=2``) the runs are
``build/signoff/new_lane2x_tt`` and ``new_lane2x_ss``, and
``build/signoff/lane_wire2x`` for ss_cold and ff (``make wire2x``), all at commit
cb14c44 on the same cells. Every corner locked and compared 128 bits without an
error, with no TX or RX error at the pad and every ``rx_d`` byte as the model
frames it.

.. list-table:: Earlier lane with every wire load doubled
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - trained trim, references A and B, slip
     - model and logic
     - 49, 22 and 22, 6
     - 13, 22 and 22, 6
     - 23, 21 and 21, 6
     - 22, 27 and 27, 5
   * - training time, µs
     - model and logic
     - 5.070
     - 4.949
     - 4.995
     - 5.185
   * - eye at 1e-15 (2 mV and 0.5 ps rms), UI
     - model
     - 0.544
     - 0.313
     - 0.386
     - 0.590
   * - bits compared, bit errors
     - schematic
     - 128, 0
     - 128, 0
     - 128, 0
     - 128, 0
   * - eye height, slicer A and B, mV
     - schematic
     - 323.3 and 314.7
     - 160.5 and 174.8
     - 179.8 and 192.1
     - 390.6 and 406.5
   * - eye width, slicer A and B, UI
     - schematic
     - 0.783 and 0.780
     - 0.566 and 0.602
     - 0.643 and 0.656
     - 0.827 and 0.844
   * - slicer A margin to ones and zeros, mV
     - schematic
     - 175.4 and 148.0
     - 77.3 and 83.1
     - 87.9 and 91.9
     - 194.4 and 196.3
   * - slicer B margin to ones and zeros, mV
     - schematic
     - 160.6 and 154.1
     - 90.7 and 84.1
     - 97.3 and 94.8
     - 225.5 and 181.0
   * - worse height and width against the model, %
     - schematic and model
     - 1.3 and 7.2
     - 7.3 and 16.0
     - 4.0 and 8.3
     - 0.3 and 7.9
   * - energy, pJ/bit
     - schematic
     - 0.1243
     - 0.0969
     - 0.0961
     - 0.1284
   * - deck, time points and CPU s per simulated bit
     -
     - 6285, 4.21
     - 6249, 4.07
     - 6272, 4.06
     - 6980, 5.18
   * - whole run and block runs, CPU s
     -
     - 1442, 416
     - 1449, 459
     - 1411, 423
     - 1746, 486

The doubled loads slow the clock path, so training settles on a lower trim code
at every corner (13 to 16 codes lower at tt, ss and ss_cold, 6 at ff). The
tightest figure is slicer A's width at ss, 0.566 UI against the 0.55 UI row,
where the model's width differs from the lane's by 16 %. The ss_cold lane
started its references at 0 V for the same preset warning as at the nominal
loads.

Cost
----

The deck steps at about its 2.5 ps maximum step throughout, so its cost follows
its device count and its simulated bits, 230 or 231 at every corner. The runs of
Results were made two at a time on a machine loaded with other benches (load
average 5 to 12 on 8 cores). The whole lane took 1500 CPU seconds at tt, 1447 at
ss, 1314 at ss_cold and 1730 at ff, of which the block runs took 438 to 527 and
the deck 868 to 1198 (3.8 to 5.2 per simulated bit). The ff deck rejected 1045
time points where the others rejected 32 to 167. Every corner is above the 15
CPU-minutes (18 at ff) that the plan allows a lane. The plan counts about 270 CPU
seconds for the block runs on a quiet machine, and a lane on a quiet machine is
still to be run before the budget can be judged.

The start-up is 46 or 47 bits at every corner before the first compared bit reaches
the pad, and the deck ends about 40 UI after the last compared bit has passed it. The
start is set by the clocks, which start at 0.5 ns, by the TX divider, which needs
``ck4`` running through its reset, and by ``ser16to8``, from which PRBS9 word 0
leaves as bytes 3 and 4. The end is set by ``des8to16``, which loads a word from
the bytes captured four to one ``rx_ck2`` rises before and logs it on the next
rise.

The tanh sources were compared with PWL and PULSE sources on the cells before
the divider ladder and the slvt ``clock_buf``. At tt (``signoff sim`` of the lane
and blocks benches together, nominal wire loads) the deck took 6342 time points
and 3.1 CPU seconds per simulated bit, and the whole lane run 1095 CPU seconds,
of which 331 were block runs. With PWL and PULSE sources the same deck took 9469
time points and 4.7 CPU seconds per bit, and the run 1666 CPU seconds. At ss the
deck took 6220 time points in place of 9224 (3.7 against 4.7 CPU seconds per
bit) and the run 1272 CPU seconds in place of 1746, with the same trained codes,
an eye of 197.6 mV and 0.580 UI against 197.3 mV and 0.583 UI, and no bit error.

Keeping only the vectors that the bench reads leaves the waves and every figure
unchanged (``build/signoff/cpu2_lane_tt_save`` at commit ce3f889 against
``build/signoff/cpu2_lane_tt_before`` at commit 1a905af). Its own deck and the
deck that kept every vector, run side by side at tt (``build/exp/pa`` and
``build/exp/pb``), took 897 and 906 CPU seconds and 71 MB and 811 MB, so it saves
memory and about 1 % of the time.

The same deck with a maximum step of 3.125 ps (``build/exp/l3``)
took 5819 time points and rejected 446 in place of 6342, with the same decisions and an eye within 0.3 %, but it moved the
slicer clock edges by up to 1.3 ps, so the maximum step stays at 2.5 ps.
