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
     - no
   * - 2
     - A 32-step capacitor trim cannot give 3 ps steps at ss and 38 ps of range at
       ff together, because the step grows about three times from ff to ss. It
       also cannot reach the eye centre at ff once the clock path drifts.
     - high
     - 80 thermometer steps with at least 64 ps at ff. Each step loads nodes of
       both polarities. A deskew run that touches either end is flagged.
     - Trim bench at ss, ss_cold and ff printing the largest step per edge and
       the range; blocks bench printing the trained trim code.
     - partly (block bench of the trim, no trim row bench)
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
     - yes (the planted held-reset case of the lane itself is not built)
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
     - no
   * - 9
     - An all-zero stream passes a PRBS9 checker built on T^16, because zero is
       its fixed point, so a dead line or a stuck slicer reports lock.
     - medium
     - The checker counts a word of all 0 or all 1 as an error. Lock rejects an
       all-zero seed and needs a ones density between 40 and 60 percent.
     - cocotb cases with the line gain at zero, one slicer stuck at 0, and the
       reference sweep at ss ladder scaling.
     - no (the lane comparison already rejects a constant stream)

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
     - no (training is not built)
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
     - Open. The training must sweep the trim with a checker that is clean at any
       slip and keep a run with both edges visible before it finds the slip; a
       longer trim is the other lever.
     - cocotb case at ff with a 45 ps eye starting at code 0.
     - no (training is not built)
   * - R4
     - No timing is agreed between the routed logic and the 2 GHz latches, so
       the flow can report positive slack against port delays that the
       transistor blocks do not meet.
     - medium
     - Open. The ports tx_d and rx_d get a launch edge, a capture edge and delays
       measured on the transistor blocks, and the flow is constrained with them.
     - Flow script with propagated clocks and the measured port delays.
     - no (the flow is not built)
