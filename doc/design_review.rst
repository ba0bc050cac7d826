Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete failing cases through it. A
second reading of the plan added cases R1 to R4. Each row below names the failing
case, its severity, the fix taken into the plan, and the test or run that covers
it, with the state of that test today.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - Lock and the first deskew ran at the middle reference and trim codes. At
       ss the middle tap sits near 0.30 V while the lowest 1 reaches about
       0.26 V, so the lone ones of PRBS9 read as 0, lock times out and no trained
       codes exist.
     - high
     - Each reference is first set by a ones-density search, which needs no word
       alignment. Lock then tries every slip at four trim codes a quarter range
       apart. No step relies on untrained codes.
     - cocotb bench on models from the ss, ss_cold and ff block runs, with slicer
       offsets of +-40 mV in both orders and the middle trim 0.5 UI off; the old
       sequence kept as a failing case; blocks bench training time at every
       corner.
     - yes (``logic`` bench cases corner_ss, corner_ss_cold, corner_ff,
       middle_off_eye, middle_code_sequence and both offset orders; blocks
       bench training time at every corner)
   * - 2
     - A 32-step capacitor trim cannot give 3 ps steps at ss and 38 ps of range at
       ff together, because the step grows about three times from ff to ss. It
       also cannot reach the eye centre at ff once the clock path drifts.
     - high
     - 80 thermometer steps with at least 64 ps at ff. Each step loads nodes of
       both polarities. A deskew run that touches either end is flagged.
     - Trim bench at ss, ss_cold and ff printing the largest step per edge and
       the range; blocks bench printing the trained trim code.
     - yes (``trim`` bench at every corner: monotonic, largest step 1.84 ps at
       ss and 1.53 ps at ss_cold, range 68.4 ps at ff)
   * - 3
     - Crosstalk on a high victim is not held by the settled follower, so two
       falling neighbours pull it down by about 43 mV, while a low victim sees a
       bump of 25 to 30 mV. A model with one coupled response misses this.
     - medium
     - Crosstalk is budgeted by victim state. The model takes two coupled
       responses (victim low, victim high for at least 4 UI) and picks one by the
       victim's state.
     - Blocks bench edge runs at ss and ss_cold with the victim high while both
       neighbours fall; lane eye height and model height agreement at ss.
     - no (the lane runs both neighbours and prints the eye)
   * - 4
     - One slow column stood for both slow corners. At ss_cold the supply is
       lower and the threshold higher, so the follower's level one UI after a
       rising edge is about 40 mV below ss.
     - medium
     - A voltage budget for each slow corner. The driver devices and Rs are chosen
       at ss_cold.
     - Driver level bench at ss and ss_cold; eye height gates at ss_cold.
     - yes (driver bench); the lane prints the ss_cold eye
   * - 5
     - With one 4 GHz divider phase for both deserialisers, one slicer's capture
       edge coincides with its own launch edge, and regeneration time decides
       which bit is captured.
     - medium
     - The RX divider gives both 4 GHz phases from the master and the slave of its
       first stage. Deserialiser A captures on the phase that toggles on the
       falling 8 GHz edge and B on the one that toggles on the rising edge.
     - Deserialiser bench with the real slicer at 2 mV and 200 mV inputs at ss
       and ff, checking the bit order and printing setup and hold slack
       (``make deser``).
     - yes
   * - 6
     - For four of the six ways of pairing the ser8to4 streams with I and Q, one
       stream misses setup at its retiming latch at ss, so every fourth bit comes
       from the previous cycle.
     - medium
     - I toggles on ck4_0 rising. Streams 0 and 1 are clocked on Q and streams 2
       and 3 on I, which leaves at least 60 ps at every boundary.
     - TX chain bench at ss and ff with a known pattern, checking the bit order at
       the mux output and printing the slack (``make txchain``).
     - yes
   * - 7
     - The transistor lane cannot learn its slip, because its dividers start
       wherever the operating point leaves them, and a symmetric latch divider
       can sit at its metastable point in a noiseless transient.
     - medium
     - Both dividers have a reset released on a known clock edge. The lane aligns
       its comparison on its first 32 bits, counts errors on at least 256 more,
       prints the alignment, and fails if more than one alignment fits.
     - Lane at every corner printing the alignment; comparison tests with a
       stream from a divider held in reset and an ambiguous alignment, both of
       which must fail.
     - partly (the lane compares 144 bits at the slip trained on the model and
       searches only for a whole-word latency; it does not align on 32 bits and
       count 256 more, and the planted held-reset case of the lane is not built)
   * - 8
     - A trim write that jumps many codes while the clock runs can shorten one
       8 GHz half period below a stage's transition time, so the RX divider gains
       or loses an edge and the word rotates.
     - medium
     - The loops move trim and reference codes one step per word, also on the way
       to a sweep's start and to the chosen code. Training ends with 32 clean
       words at the final codes.
     - Transistor bench of delay_trim, clock_buf and clkdiv_rx writing 16 to 0,
       31 to 12 and 0 to 31 at eight ck8 phases; a cocotb assertion that
       consecutive code writes differ by at most one.
     - yes (the cocotb assertion runs on every write of every case; the
       ``trim_jump`` bench, a make target, found no slip for the three writes at
       eight phases at ss, ss_cold and ff, and one run outside it that wrote 80
       to 0 at ss lost a divider edge)
   * - 9
     - An all-zero stream passes a PRBS9 checker built on T^16, because zero is
       its fixed point, so a dead line or a stuck slicer reports lock.
     - medium
     - The checker counts a word of all 0 or all 1 as an error. Lock rejects an
       all-zero seed and needs a ones density between 40 and 60 percent.
     - cocotb cases with the line gain at zero, one slicer stuck at 0, and the
       reference sweep at ss ladder scaling.
     - yes (``logic`` bench cases dead_line, stuck_slicer and corner_ss)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Any shift of PRBS9 is still PRBS9, so a checker seeded from received data
       is clean at the first slip tried, and lock keeps a wrong word boundary.
       No row sees it, because the lane aligns its own comparison.
     - high
     - After the eye is found, the TX sends a fixed word whose 16 rotations all
       differ, and the slip that returns it is kept. User words are then checked
       end to end without realignment.
     - cocotb case with the receiver framing 5 bits late.
     - yes (``logic`` bench case late_framing; the lane compares at the trained
       slip and searches whole-word latencies only)
   * - R2
     - After a long run of ones the unterminated line keeps charging through the
       follower's subthreshold current, so the next lone 0 crosses the
       reference late.
     - medium
     - A 10 kohm bleed from the pad to ground in driver_nn. After 200 ns of ones
       at ss the next 0 was 8.6 ps late without it and is 1.5 ps late with it,
       for 0.00045 pJ/bit at tt.
     - Driver level bench at ss.
     - yes
   * - R3
     - At ff a truncated eye can leave deskew at the edge of the first eye, 5 ps
       from errors, while the centre of the next eye needs another slip.
     - medium
     - Deskew sweeps every trim code with checkers that seed themselves, so they
       are clean at any slip. A run that touches an end counts by its observed
       length and is flagged. The slip is found afterwards by the fixed word.
     - cocotb case at ff with a 45 ps eye starting at code 0.
     - yes (``logic`` bench case truncated_eye)
   * - R4
     - No timing is agreed between the routed logic and the 2 GHz latches, so
       the flow can report positive slack against port delays that the
       transistor blocks do not meet.
     - medium
     - tx_d launches on the rising edge of tx_ck2 and must settle within the
       0 to 250 ps window of the TX chain bench. rx_d is captured on the falling
       edge of rx_ck2 with the change times of the deserialiser bench (19 to
       54 ps after the rising edge). The constraints of the flow carry both
       windows and the lag of each ck1 clock at ss, tt and ff, with propagated
       clocks.
     - Flow bench, which prints the slack of both ports at each corner.
     - yes (flow bench; slack in the slice logic notes, Routed logic)

Review of the first lane
------------------------

The first transistor lane was read as at a design review, from its netlists,
its scripts and the waveforms of a clean CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The RX clock path is about 350 ps at ss at trim 40, most of it the 16
       fixed stages of delay_trim, and the data path has no copy of it. The eye
       centre moves about 25 ps between ss_cold and ss at one code and 0.46 ps
       per mV of vdd_rx. Slicer B samples 64.3 to 67.7 ps after slicer A.
     - high
     - A new delay_trim of two anti-phase chains with switched capacitor
       steps, and a wider PMOS in the clock_buf splitter. The path from
       rxclk_pad to ckp at code 40 is 222 ps at ss. The spacing of the two
       slicer clocks stays within 61.9 to 63.1 ps over every code at ss,
       ss_cold and ff (doc/rxclock.rst). The change went through its own
       review, below.
     - Blocks bench at every corner (path delay, drift per 10 mV, spacing at
       the trained code); lane eye width at ss and ss_cold.
     - yes
   * - L2
     - With doubled wire loads at ss the TX sent 4 wrong bits in 308, all on
       stream 2, because the stream changed on the transistor ck2i while its
       retiming latch closed on the quarter-rate phase.
     - high
     - ser8to4 catches every tx_d bit on ck2q falling and holds it, so each
       stream changes only on its own I or Q edge, and the TX divider drives
       harder. The worst stream now changes 64.6 ps from its retiming edge at
       ss with doubled wire loads.
     - TX chain bench at every corner with wire_scale 1 and 2; the lane prints
       TX errors (decoded at the pad) apart from RX errors.
     - yes
   * - L3
     - rx_d changes 22 to 42 ps after rx_ck2 rises, and des8to16 took it on the
       same rising edge. A clock insertion delay above about 20 ps in the
       routed logic captures the new byte.
     - medium
     - des8to16 captures rx_d on the falling edge of rx_ck2. The lane runs the
       logic in the deck through d_cosim, so tx_d launches from the simulated
       tx_ck2 edge and rx_d is read at the simulated rx_ck2 falling edge, each
       after the routed clock insertion delay of the lane's corner. The flow
       bench fails when a routed delay moves more than 10 ps from the one the
       lane uses.
     - Lane at every corner; the flow's port constraints.
     - yes
   * - L4
     - The eye width counted every instant at which any threshold would
       separate ones from zeros, so the threshold floated with time (0.66 UI
       against 0.61 UI with the best fixed threshold at ss).
     - medium
     - Each slicer's eye is measured on its own samples, the width at its own
       trained reference. The lane prints both slicers, the worse one, and
       each slicer's margin to its reference.
     - Measurement tests with a known eye whose fixed-threshold width differs
       from the floating one; lane eye width at ss and ss_cold.
     - yes

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - T1
     - A checker on the whole word lets slicer A's errors spoil the prediction
       of B's bits, so both references train to the overlap of the two eyes.
     - high
     - One checker for each slicer, on its own eight bits of a word through
       T^8, with its own error count and its own constant-bit rule.
     - ``logic`` bench cases with offsets of +40 and -40 mV in both orders;
       RTL test that errors on A do not show on B; ``offset`` bench.
     - yes (the ``offset`` bench misses the 15 mV row at tt and ff, where the
       end of the ladder cuts a slicer's clean run, see the pending list)
   * - T2
     - The RX divider counts trimmed clock edges from its reset, so a lane that
       starts at the trained code can start its divider a period away from the
       model's.
     - high
     - After deskew the model holds the final codes and resets the RX divider,
       released midway between a ckp and the next ckn edge, and the word
       boundary step follows. The lane releases its divider by the same rule
       and checks on its slicer outputs that the framing holds.
     - Lane at every corner (release instant, framing check, whole-word
       comparison at the trained slip).
     - yes
   * - T3
     - A channel whose eye is closed only for a lone 1 after eight zeros with
       both neighbours falling errs about once in 8000 bits and can pass a
       short check, so lock would be reported with a negative 1e-15 opening.
     - medium
     - Lock only with 0.15 UI of clean trim codes and two clean reference
       codes on each side, and a 64-word final check.
     - ``logic`` bench case closed_channel.
     - listed miss: the case channel errs at every code, so the margin rule
       does not see it, and the 64-word check catches the pattern only by
       chance
   * - T4
     - The step budgets left out the walks to each sweep's start and the words
       still in the pipeline after a code change.
     - medium
     - Budgets restated with walks and discarded words, each time-out 30
       percent above its step's budget, and a coarse density scan that fits
       its budget whatever the width of the window.
     - ``logic`` bench step times at every corner; RTL test of a density
       window over all 64 codes.
     - yes

Review of the new RX clock path
-------------------------------

The first proposal for L1 (one chain of 14 stages with switched MOS capacitor
steps) was given to a reviewer who had no part in it, with the specification
and the plan, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1.1
     - At ss with doubled wire loads the duty error built up along the chain,
       and from code 74 clock_buf swallowed pulses, so a deskew sweep would
       stop the RX clocks.
     - high
     - Two chains in anti-phase with cross-coupled keepers on every second
       node pair, and each step loading the same node of both chains.
     - Clock path runs at ss with wire_scale 2 at every code from 48 to 80 and
       at every fourth code at tt, ss_cold and ff: no pulse lost.
     - yes (codes below 48 at ss with wire_scale 2 not run)
   * - L1.2
     - The two slicer clocks were 64 to 81 ps apart, and the corrector that
       was outlined equalises high times, which cannot see clock_buf's own
       skew.
     - high
     - The duty error is removed at its source by the anti-phase chains, and
       the clock_buf splitter PMOS goes from 4 to 5 fins. The spacing rests on
       matching, with no loop that senses it. Under mismatch it reached 3.2 ps
       at ss, so clock_buf became slvt at three times the width, with 15 over
       12 fins in the splitter.
     - 81-code sweeps at ss, ss_cold and ff, path runs at every corner; the
       blocks bench prints the spacing at the trained code; the offset bench
       gives -1.04 to +1.40 ps over 32 seeds at every corner.
     - yes
   * - L1.3
     - The drift from ss_cold to ss at one code (22 ps with the built path)
       exceeds the 15.8 ps that the slow-corner time budget leaves after
       random jitter.
     - medium
     - None in the circuit. The datasheet states the drift that a trained lane
       tolerates, and that the lane must be retrained after a temperature
       change across the range.
     - Blocks bench drift figures and the model's drift tolerance at every
       corner.
     - yes
   * - L1.4
     - The new trim raises the lane's CPU time (418 FinFETs in delay_trim
       against 196).
     - medium
     - Not reduced. The lane's CPU time is measured and printed.
     - Lane ``cpu_s`` at every corner.
     - open (over the 12 CPU-minute target, see the pending list)
   * - L1.5
     - An 81-code trim sweep on the transistors costs 12 to 18 CPU-minutes.
     - medium
     - The blocks bench measures every eighth code and interpolates. The trim
       bench measures every code.
     - Blocks bench ``cpu_s``; trim bench CPU.
     - partly (the trim bench, which now steps one code a clock period, took
       157 to 178 CPU s a corner in the CI run of commit b7198fc, and up to
       209 s at ff under a heavier load, against its 3-minute budget)
   * - L1.6
     - The proposal's path bench loaded ckr with 0.15 fF instead of the 2 fF of
       the RX top.
     - low
     - The figures of the built path carry the 2 fF.
     - Path runs; blocks bench on the RX top.
     - yes

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow (fast transistors hot at both supplies, passives at
the opposite end from the transistors, and resistors and capacitors spread
apart). No block stopped working or missed a row there. The results are in the
notes Crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - At ff with passives at 1.2 the deserialiser bench gave 7 wrong decisions
       with the slicer input 2 mV from its reference. The bench fed the slicers
       through its 60 ohm source onto 3 fF, without the 120 fF receive pad that
       they sit on in the slice.
     - low
     - The bench input carries the pad, ``120f*cap_scale``. No circuit changed.
     - Deserialiser bench at the crossing and at ss and ff.
     - yes

Review of the divider ladder and the centring of cut runs
---------------------------------------------------------

The offset testbench missed the residual offset at tt and ff because clean runs
of reference codes were cut by the ends of the ladder. The change (the ladder a
divider of vdd_rx without the current mirror, and a reference run cut by an end
centred on the longer run of the two slicers) was given to a reviewer who had no
part in it, with the specification, the plan and the change, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - The two sweeps finish up to 31 words apart, because each first walks to
       its nearer end. A sweep that read the other slicer's run length when it
       finished could take a run still being counted (two codes short at tt).
     - medium
     - Each sweep waits after measuring its last code until the other has
       measured its own, and only then chooses its code and judges its margin.
       The reference step ends when both references have settled.
     - Icarus bench of both sweeps started at codes 0 and 32 and the reverse,
       with the run cut on the sweep that ends first and on the one that ends
       last.
     - yes (``code_sweep_pair_tb``)
   * - D2
     - A cut run's centre rests on three window edges (its inner edge and both
       edges of the other run) against two for a whole run, and a 16-word
       window passes up to 2.6 codes beyond a clean edge at tt.
     - medium
     - None in the logic at first (worst residual 9.9 to 12.5 mV over the
       corners). On the corner data of the slice with ``clock_spine`` it gave
       17.94 mV at tt, and a cut run's centre also carries the difference of
       the two slicers' eye heights. The references are now swept a second time
       at the trim of the second deskew (logic notes, training steps); the
       spread of the 16-word windows at the run edges remains.
     - Offset testbench at every corner, each residual near the worst taken on
       the slicer's own eye.
     - yes
   * - D3
     - With both runs cut at code 0 (offsets of +72 and +65 mV at tt) the
       longer run is only a lower bound of the eye height, and both thresholds
       land about 19 mV above the centre.
     - low
     - None. It needs both offsets above about 61 mV, roughly 1e-4 of lanes,
       and seeds 1 to 32 hold no such pair. The logic notes state the bound.
     - Icarus bench case with both runs cut.
     - partly (no cocotb case on the link model)
   * - D4
     - The reference now follows vdd_rx (about 0.25 mV per mV at the tt eye
       centre), while the ones follow vdd_tx on the other die and the zeros
       vss.
     - low
     - The datasheet states the reference's move per 10 mV of vdd_rx next to
       the clock path's drift.
     - Divider ratio, stated in the datasheet.
     - yes
   * - D5
     - Settling after a code step is set by the selector tree (about 22 kohm
       with 48 fF), not by the ladder, and a step of tree A moves ref_b by
       1.8 mV at B's sampling edges for about 2 ns.
     - low
     - None. The error is 0.3 mV at ss 3 ns after a 31 to 32 step, when the
       window starts counting.
     - Ladder run at ss stepping one tree, outside CI.
     - yes

Review of the lane at every corner
----------------------------------

The slice with 19 of 23 rows met was read as at a design review: the netlists
and tops, the lane decks and waveforms of a clean-clone CI run at all six lane
runs with the figures recomputed, short mismatch and fan-out decks of the RX
clock path, and a trial of the stock flow on the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - V1
     - The slicer clocks' spacing is the high time of the received clock, and
       clock_rx's restoring stages had 2-fin devices. With mismatch on clock_rx
       alone the high time spread with a sigma of 1.96 ps at tt and 3.37 ps at
       ss_cold, against 62.5 +- 2 ps. The offset testbench put mismatch only on
       clock_buf, the slicers and the ladder, driven from an ideal pulse.
     - high
     - clock_rx is sized so the whole RX clock path holds the spacing under
       mismatch. The spacing run puts mismatch on clock_rx, clock_spine,
       delay_trim and clock_buf together, driven from the clock line.
     - Offset testbench spacing at every corner, 32 seeds, within 2 ps.
     - partly (offset testbench at every corner, 32 seeds; its spacing run reads long against the lane, V11)
   * - V2
     - One clock_rx serves the 16 bits of the slice but was sized for one
       delay_trim input. With 16 trim inputs and 40 fF of wire it swung 87 mV
       at tt, so the slice had no clock.
     - high
     - One clock_rx per slice drives clock_spine, which buffers the clock to
       the 17 delay_trim inputs. The single-bit benches load the spine with the
       other 16 trim inputs and the spine wire, this bit at the far end.
     - Lane, blocks, trim and offset testbenches with the spine; energy per
       supply domain.
     - yes (lane, blocks, trim and offset testbenches with the spine; the lane prints the energy of each supply domain)
   * - V3
     - The eye rows were taken on 64 samples per slicer without PRBS9's
       longest runs. Over all 88 decided samples the ss eye was 0.574 UI where
       0.605 UI was printed.
     - high
     - The eye is taken over every decided bit. The compared span holds PRBS9's
       longest runs of both polarities, and the aggressors switch at the phase
       that the model finds worst.
     - Lane at every corner printing the decisions behind each eye and the runs
       covered; ``make lane-long``.
     - yes (every lane prints the decisions behind each eye and the runs covered, with the aggressors at the model's worst phase; over the 1024 bits of ``make lane-long`` slicer A's eye at ss is 0.630 UI wide, 0.607 UI with doubled wire loads, after the third recorded attempt on the driver and predriver)
   * - V4
     - The RX clock path is untracked. Warming from ss_cold to ss moves the
       sampling instant about 25 ps late, where a lane trained at ss_cold
       tolerates 13.5 ps.
     - high
     - None within the rows of the specification. The datasheet states the
       drift tolerated and when training must be repeated.
     - A lane trained at one corner and run at another, which comes with a
       tracking loop.
     - no (no tracking loop is built, so no lane runs across corners)
   * - V5
     - clkdiv_tx needed its reset released while ck4 was low and had no
       synchroniser, so a release while ck4 was high shortened the first I phase.
     - medium
     - clkdiv_tx retimes its reset on ck4 with two latches, as clkdiv_rx does.
     - TX chain testbench with the release swept across one ck4 period at ss
       and ff (``make txchain``).
     - yes (TX chain testbench at every corner, eight release phases, every one starting the divider alike)
   * - V6
     - The blocks and lane testbenches shared their block runs through a folder
       of the sign-off run, so a blocks figure could come from the lane's run.
     - medium
     - Each testbench makes its own block runs. The CPU is bought back in the
       lane's start-up.
     - CI with the CPU time of each testbench printed.
     - yes (each testbench makes its own block runs; 46 or 47 simulated bits come before the compared span)
   * - V7
     - The logic and offset testbenches read stored corner data that recorded
       nothing of the circuits it came from.
     - medium
     - Each stored file carries the command that made it and the digest of
       what it depends on. ``make cases`` regenerates them.
     - Unit test that fails when a digest no longer matches.
     - yes (``tests/test_corner_cases.py``)
   * - V8
     - The records overstated the lane. Item 7 was marked done with 256 counted
       bits while the lane compared 128, the TX and RX split was counted on 92
       of them, and CPU figures came from a loaded machine.
     - medium
     - At least 144 bits compared, the split on all of them, CPU figures from
       the clean-clone CI run with the load stated, and every lane printing its
       time points and Newton iterations.
     - Lane at tt; CI log.
     - yes (144 bits compared, the split on all of them, time points and Newton iterations printed by every lane)
   * - V9
     - A trial of the stock flow misses setup at SS with the 5 % derate on
       rx_ck1, rx_ck2 and tx_d.
     - high
     - The sweep's choice is spread over registered states, the slip reaches
       des8to16 from flop to flop through an rx_ck2 register, the register read
       leaves a flop, the error sums select their upper bits by a carry, the
       port windows come from the TX chain and deserialiser testbenches, and
       the lane uses the routed insertion delays.
     - Flow rows; lane with the routed delays.
     - yes (flow bench; slice logic notes, Routed logic)
   * - V10
     - The router reports no violation, but the kit's KLayout deck finds 272
       markers on the same GDS.
     - medium
     - The flow row counts the router's violations. The deck runs as a make
       target, and its markers are listed by cause.
     - ``make flow-drc`` recorded.
     - yes (``make flow-drc`` recorded in the slice logic notes; the design's own
       markers stay open in ``signoff/pending``)
   * - V11
     - The offset bench's spacing run reads long. At ss the lane's slicer
       clocks are 60.53 ps apart; with mismatch (run outside CI), up to 2.62 ps
       short of one UI.
     - medium
     - None.
     - Lane's trim sweep.
     - no (pending)

Review of the changed plan after V1 to V10
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - P1
     - The drift run moved only vdd_rx, while clock_rx and the spine sat on
       vdd_clk. On the RX die the supplies are one net, so the tolerated supply
       rise was overstated.
     - medium
     - vdd_clk is split into vdd_clk_tx and vdd_clk_rx, both counted at one
       sixteenth. The drift run moves vdd_rx and vdd_clk_rx together.
     - Blocks testbench drift figures at every corner.
     - yes (blocks testbench drift run)
   * - P2
     - A duty-cycle corrector in the shared clock_rx, trained by one bit, hands
       that bit's error to the other 16.
     - medium
     - clock_rx and the spine are sized to keep their shared spacing error
       within about +-0.6 ps under mismatch, with no trained loop.
     - Offset testbench spacing with mismatch on the whole RX clock path.
     - yes (no trained loop on clock_rx or the spine; their shared part is at most 0.49 ps, at ss)
   * - P3
     - Every per-bit generator starts from 0x100 and leaves reset together, so
       in the full slice no line sees crosstalk during training.
     - high
     - Each line's generator starts from its own reset state, and the final
       check runs with the odd lines inverted.
     - cocotb full-slice case with one marginal bit, which must be remapped.
     - no (the full width is not built yet)
   * - P4
     - Once benches share nothing the CPU budgets did not close: CI would reach
       199 to 216 CPU-minutes before load.
     - high
     - Budgets re-based (blocks 7 min, lane 15 and 18 at ff, start-up at most 60
       bits), fault reruns counted, the doubled-wire stretch rows moved to
       ``make wire2x``.
     - Clean-clone CI with each bench's CPU printed.
     - partly (the blocks, lane, offset and trim testbenches are still over their budgets, listed as open with their figures)
   * - P5
     - From the fixed reset state PRBS9's run of eight zeros falls in the first,
       uncompared word and the run of nine ones at bit 382, so 144 compared bits
       could hold neither.
     - high
     - The generator's reset state is a parameter, and the lane sets the state
       that puts both runs in its compared span, prints the runs covered and
       fails if either is missing.
     - Lane at every corner printing the runs covered.
     - yes (the lane sets the reset state, prints both runs and fails if either is missing)
