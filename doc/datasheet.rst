Stolvo data bit: datasheet
==========================

Stolvo is one data bit of a single-ended die-to-die PHY for chiplets on a silicon
interposer. It carries 16 Gb/s over a 2 mm interposer line next to a forwarded
8 GHz clock, on ASAP7 FinFETs at 0.7 V ± 5 % from 0 to 105 °C. The transmit half
serialises a 16-bit word at 1 GHz through an N-over-N driver with no second
supply, and the unterminated receive half samples the line with two slicers, one
on each edge of the trimmed forwarded clock, against references that the logic
trains. The design is pre-layout. On ASAP7 nothing analog is drawn, so in place of
a layout the lane and the block runs are repeated with every wire load doubled.

Every figure below names the run that made it and whether it comes from the
schematic (ngspice on the transistor netlists), from the link model, or from the
logic trained on the model.

Ports
-----

The slice is two transistor tops and one logic top. Their ports are listed in the
block notes (Blocks and their ports) and the logic notes (Ports of the top); the
ports that cross between the dies and the logic are these.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ck4_0``, ``ck4_90``, ``ck4_180``, ``ck4_270``
     - in, TX
     - quarter-rate 4 GHz phases
   * - ``ck8``
     - in, TX
     - 8 GHz clock, forwarded on its own shielded line
   * - ``tx_d[7:0]``, ``tx_ck2``, ``tx_ck1``
     - in, out, TX
     - byte from the logic at 2 GHz and the divided clocks to it
   * - ``tx_pad``, ``txclk_pad``
     - out, TX
     - data and clock lines
   * - ``rx_pad``, ``rxclk_pad``
     - in, RX
     - data and clock lines at the far end
   * - ``ref_a[5:0]``, ``ref_b[5:0]``, ``trim[79:0]``
     - in, RX
     - trained reference codes of both slicers and the thermometer trim code
   * - ``div_rst``
     - in, TX and RX
     - divider resets, released by the logic
   * - ``rx_d[7:0]``, ``rx_ck2``, ``rx_ck1``
     - out, RX
     - byte to the logic at 2 GHz and the divided clocks
   * - ``vdd_tx``, ``vdd_rx``, ``vss``
     - supply
     - 0.7 V ± 5 %, TX and RX halves of the bit
   * - ``vdd_clk_tx``, ``vdd_clk_rx``
     - supply
     - 0.7 V ± 5 %, the forwarded clock's driver on the TX die and its
       ``clock_rx`` and ``clock_spine`` on the RX die, shared by the 16 bits of the
       slice and counted at one sixteenth; on each die one net with the bit's own
       supply

Port timing
-----------

``tx_d`` is launched by the logic on the rising edge of ``tx_ck2``, and
``ser8to4`` takes it anywhere from 0 to 250 ps after that edge at every corner
(TX chain bench). ``rx_d`` changes 19 ps (ff) to 54 ps (ss) after the rising
edge of ``rx_ck2`` (deserialiser bench) and is captured on the falling edge. The
routed logic is constrained with these windows (slice logic notes, Routed
logic). In the lane the logic's clocks reach its flops after the routed clock
insertion delays of the corner, so ``tx_d`` launches from the simulated
``tx_ck2`` edge plus that delay and ``rx_d`` is read at the simulated ``rx_ck2``
falling edge plus its delay.

.. list-table:: Port slack of the routed logic with the 5 % derate (flow bench on the inputs of commit 9d8fe75)
   :header-rows: 1

   * - Port
     - ss, setup and hold, ps
     - tt, setup and hold, ps
     - ff, setup and hold, ps
   * - ``tx_d``
     - 32.9, 179.4
     - 104.9, 122.4
     - 146.1, 89.1
   * - ``rx_d``
     - 200.3, 220.9
     - 219.3, 225.9
     - 230.3, 230.2

Margins at nominal and doubled wire loads
-----------------------------------------

The lane figures come from the schematic: the transistor lane of each corner on
the codes that the real logic trained on the link model of the same corner, 144
PRBS9 bits compared end to end with both neighbours switching at the model's
worst aggressor phase. Each eye is taken over every bit that its slicer decides
from the first PRBS9 bit at the pad. The figures of the present cells come from
the clean-clone CI run of commit 78810fe (``build/signoff/stolvo/spec/lane/CORNER``
and ``.../blocks/CORNER``). A margin is the worse slicer's lowest 1 above its own
reference, or its reference above the highest 0, at its own sampling instants.

.. list-table:: Lane and model at each corner, present cells, nominal wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - Trained trim, ref A, ref B, slip
     - logic on model
     - 18, 24, 24, 7
     - 47, 22, 22, 6
     - 64, 21, 21, 6
     - 29, 30, 30, 5
   * - Bits compared; bit errors, TX, RX
     - schematic
     - 144, 0, 0, 0
     - 144, 0, 0, 0
     - 144, 0, 0, 0
     - 144, 0, 0, 0
   * - Decisions behind the eye, A, B
     - schematic
     - 91, 91
     - 92, 91
     - 92, 91
     - 92, 92
   * - Eye height A, B (mV)
     - schematic
     - 366.45, 349.17
     - 208.58, 219.25
     - 206.73, 218.51
     - 459.69, 459.77
   * - Eye width A, B (UI)
     - schematic
     - 0.859, 0.770
     - 0.633, 0.752
     - 0.686, 0.795
     - 0.840, 0.791
   * - Margin to ones A, B (mV)
     - schematic
     - 191.52, 178.52
     - 118.88, 120.38
     - 113.91, 116.89
     - 224.96, 224.32
   * - Margin to zeros A, B (mV)
     - schematic
     - 174.93, 170.65
     - 89.70, 98.87
     - 92.83, 101.62
     - 234.73, 235.45
   * - Model against schematic, height and width (%)
     - model, schematic
     - 1.7, 4.0
     - 5.5, 1.3
     - 4.1, 2.5
     - 4.2, 2.5
   * - Aggressor phase at the far end, model's worst (ps)
     - model
     - -12.63
     - -18.55
     - -15.67
     - -9.12
   * - Eye at 1e-15, worse slicer (UI), 2 mV and 0.5 ps rms
     - model
     - 0.5730
     - 0.3609
     - 0.4343
     - 0.6256
   * - Training time (µs)
     - logic on model
     - 6.302
     - 6.341
     - 6.189
     - 6.495
   * - Energy (pJ/bit)
     - schematic
     - 0.2470
     - 0.2568
     - 0.2573
     - 0.3241
   * - Clock path ck8 to ckp at the trained code (ps)
     - schematic
     - 210.55
     - 306.17
     - 294.65
     - 179.91
   * - Slicer clock spacing at the trained code (ps)
     - schematic
     - 61.19
     - 60.53
     - 60.52
     - 61.40
   * - CPU s of the lane run
     - run
     - 1450.6
     - 1351.6
     - 1496.5
     - 1832.8

Doubled wire loads
~~~~~~~~~~~~~~~~~~

``make wire2x`` was last run to the end on the cells of commit 116e29e, before
the TX data was held back by four inverters and before the driver's follower
and pull-down and the predriver's last up PMOS were widened. A run on the
present cells was started at commit 78810fe and stopped before its lanes
finished, on a machine shared with the long runs, so the doubled loads at every
corner are shown on the former cells only. On the present cells the doubled
loads were run at ss over two PRBS9 periods (Long PRBS9 runs below).

The nominal loads of the table below come from the clean-clone CI run of commit
5616642, whose cells are those of 116e29e. The doubled loads come from ``make
wire2x`` (run ``build/signoff/wire2x``, ``--at wire_scale=2``) at commit 116e29e.
The lane at ff with doubled loads did not finish within the bench's time limit
in that run, on a machine loaded with the CI run and three long lanes, and was
run again on its own (``build/signoff/wire2x_ff``, same commit).

.. list-table:: Lane and model at each corner, cells of commit 116e29e, nominal / doubled wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - Trained trim, ref A, ref B, slip
     - logic on model
     - 59, 22, 22, 6 / 61, 23, 23, 6
     - 25, 24, 23, 6 / 29, 23, 22, 6
     - 43, 22, 22, 6 / 46, 21, 21, 6
     - 21, 28, 28, 5 / 21, 27, 27, 5
   * - Bits compared; bit errors, TX, RX
     - schematic
     - 144, 0, 0, 0 / 144, 0, 0, 0
     - 144, 0, 0, 0 / 144, 0, 0, 0
     - 144, 0, 0, 0 / 144, 0, 0, 0
     - 144, 0, 0, 0 / 144, 0, 0, 0
   * - Decisions behind the eye, A, B
     - schematic
     - 92, 91 / 92, 91
     - 92, 91 / 92, 91
     - 92, 91 / 92, 91
     - 92, 92 / 92, 92
   * - Eye height A, B (mV)
     - schematic
     - 308.74, 305.88 / 309.58, 305.08
     - 171.69, 183.53 / 183.16, 181.05
     - 179.93, 195.30 / 186.33, 190.13
     - 445.50, 444.05 / 443.10, 442.31
   * - Eye width A, B (UI)
     - schematic
     - 0.754, 0.830 / 0.704, 0.788
     - 0.598, 0.671 / 0.576, 0.644
     - 0.676, 0.715 / 0.630, 0.699
     - 0.855, 0.795 / 0.834, 0.783
   * - Margin to ones A, B (mV)
     - schematic
     - 159.43, 160.22 / 152.65, 152.91
     - 84.40, 92.69 / 93.92, 95.96
     - 92.35, 96.26 / 101.20, 98.11
     - 230.23, 228.24 / 232.02, 231.06
   * - Margin to zeros A, B (mV)
     - schematic
     - 149.31, 145.66 / 156.93, 152.16
     - 87.28, 90.83 / 89.24, 85.09
     - 87.58, 99.04 / 85.13, 92.03
     - 215.27, 215.82 / 211.08, 211.25
   * - Model against schematic, height and width (%)
     - model, schematic
     - 0.6, 2.2 / 1.3, 0.4
     - 8.2, 5.3 / 10.6, 3.2
     - 6.4, 5.9 / 6.1, 2.6
     - 0.1, 3.3 / 0.9, 4.0
   * - Aggressor phase at the far end, model's worst (ps)
     - model
     - -15.33 / -14.30
     - 12.98 / -4.95
     - -3.87 / -17.58
     - -12.63 / -9.01
   * - Eye at 1e-15, worse slicer (UI), 2 mV and 0.5 ps rms
     - model
     - 0.5795 / 0.5247
     - 0.3205 / 0.3093
     - 0.3802 / 0.3822
     - 0.6511 / 0.5803
   * - Training time (µs)
     - logic on model
     - 6.239 / 6.235
     - 6.338 / 6.359
     - 6.347 / 6.319
     - 6.401 / 6.427
   * - Energy (pJ/bit)
     - schematic
     - 0.3167 / 0.3347
     - 0.2204 / 0.2392
     - 0.2272 / 0.2447
     - 0.3011 / 0.3116
   * - Clock path ck8 to ckp at the trained code (ps)
     - schematic
     - 247.17 / 257.66
     - 281.07 / 297.65
     - 273.65 / 288.29
     - 174.34 / 178.61
   * - Slicer clock spacing at the trained code (ps)
     - schematic
     - 60.62 / 60.00
     - 60.36 / 59.34
     - 60.39 / 59.49
     - 60.81 / 60.01
   * - CPU s of the lane run
     - run
     - 1585.8 / 1697.0
     - 1434.0 / 1521.4
     - 1483.4 / 1707.4
     - 1978.9 / 1829.6

The TX stream slack of the TX chain bench at each corner, nominal and doubled,
is given in the TX chain notes (Results). Those runs end at the mux output, so
they leave out the four inverters that now hold the data back, and they were
not repeated with the present predriver.

Margins that move by more than a tenth with doubled wire loads:

- At ss slicer A's margin to ones grows by 11 % (84.4 to 93.9 mV) and its
  height by 7 % (171.7 to 183.2 mV), with trim code 29 in place of 25 and
  both references one code lower. Its width falls by 4 % to 0.576 UI, still
  above the 0.55 UI row, and the model's height against the schematic grows
  from 8.2 to 10.6 %, within the 20 % row.
- The lane's drift tolerance falls with doubled loads. Early, it falls from
  6.68 to 5.08 ps at ss (24 %), from 9.54 to 8.10 ps at ss_cold (15 %) and from
  27.37 to 21.59 ps at ff (21 %). Late, it falls from 20.75 to 17.14 ps at tt
  (17 %). The supply steps that the lane tolerates fall with them (Drift after
  training below).
- The clock path drifts 10 % more per 10 mV at ss (2.92 to 3.21 ps) and 13 %
  more at ss_cold (3.28 to 3.72 ps).
- At ff the estimate at 1e-15 falls by 11 % (0.651 to 0.580 UI), with the same
  trim code 21. The eye heights and margins at ff move by 2 % or less.

Every other margin moves by less than a tenth. The energy rises by 3 to 9 %
and the clock path by 2 to 6 % (a further 4 to 17 ps).

On those cells no doubled-load figure misses a binding row, and the stretch
figure of energy, 0.3 pJ/bit, is missed at tt with both loads (0.3167 and
0.3347 pJ/bit). The present cells meet it at nominal loads. Because the ff lane of the
``make wire2x`` run did not finish, that run printed no verdict on the lane's
rows, and the rows were read here from the figures of each lane run.

Drift after training
~~~~~~~~~~~~~~~~~~~~

The receive clock path (``clock_rx``, ``clock_spine``, ``delay_trim``,
``clock_buf``) has no copy in the data path, so any change of its delay after
training moves both slicers' sampling instants together inside the eye. We take
the tolerance from the link model. At the trained trim and reference codes both
instants are moved early and late until the estimate at 1e-15 (2 mV and 0.5 ps
rms) no longer holds at the trained references, and the lane tolerates the
smaller shift of the two slicers each way. The path speeds up with supply, so a
rise of the RX die's supply after training moves the instants early and a fall
moves them late. Warming moves them late.

The lane bench prints the tolerances, and the blocks bench combines them with
the clock path's drift per 10 mV, for which it moves vdd_rx and vdd_clk_rx
together, into the supply steps tolerated. The table comes from the same runs as
the one above. The reference ladder is a divider of vdd_rx, so a trained
reference moves by its own fraction of any vdd_rx change after training, about
2.5 mV per 10 mV at a reference of about 175 mV (from the divider ratio, not
simulated).

.. list-table:: Shift of the sampling instants that the trained lane tolerates, present cells, nominal wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - Early, slicer A, B (ps)
     - model
     - 24.90, 23.59
     - 7.91, 5.93
     - 10.07, 8.09
     - 19.83, 18.73
   * - Late, slicer A, B (ps)
     - model
     - 10.91, 12.22
     - 14.65, 16.62
     - 17.08, 19.05
     - 19.27, 20.37
   * - Lane, early and late (ps)
     - model
     - 23.59, 10.91
     - 5.93, 14.65
     - 8.09, 17.08
     - 18.73, 19.27
   * - Clock path drift per 10 mV of the RX die's supply (ps)
     - schematic
     - -1.671
     - -3.764
     - -4.122
     - -1.177
   * - vdd_rx rise and fall after training (mV)
     - model, schematic
     - 141.2, 65.3
     - 15.8, 38.9
     - 19.6, 41.4
     - 159.1, 163.6

On the former cells (CI run of commit 5616642 and ``make wire2x`` at commit
116e29e) the lane tolerated 6.68 ps early at ss, 5.08 ps with doubled loads, and
a rise of vdd_rx of 22.8 mV at ss, 15.8 mV with doubled loads. With the data
held back the trained codes rose at ss and ss_cold, where training now places
the sampling instants nearer the early edge of the eye, so the tolerated rise
fell at ss to 15.8 mV at nominal loads. At tt the drift per 10 mV halved and
the tolerated rise grew from 42.1 to 141.2 mV.

The trained lane does not tolerate these:

- The whole supply range at the slow corners. A lane trained at ss at 0.665 V
  tolerates a rise of 15.8 mV and one trained at ss_cold 19.6 mV, less than
  the 70 mV up to 0.735 V. At tt, trained at 0.7 V, a step of 35 mV either way
  is tolerated, and at ff, trained at 0.735 V, a fall of 70 mV.
- A change of temperature across the range. On the cells before the spine was
  added (link model on the block runs of ``new_lane_ss`` and
  ``new_lane_ss_cold``, commit 5c3e3d5, not rerun on the present cells),
  warming from ss_cold to ss moved the instants 25 ps late and cooling from ss
  to ss_cold 22 ps early, where the present lane tolerates at most
  17.08 ps late at ss_cold and 5.93 ps early at ss. The lane must be
  retrained after a temperature change.
- Supply and temperature drift together. Their shifts add, and the figures above
  each assume the other stays as it was at training.

The supply steps cover the clock path from ``ck8`` to ``ckp`` alone. The slicer's
own clock-to-sample delay on vdd_rx is not in them, and neither is the move of
the references with vdd_rx.

Long PRBS9 runs
---------------

``make lane-long`` runs the lane bench for 1022 bits, two whole PRBS9 periods,
which it compares as 64 whole words, 1024 bits, at ss, at ss_cold and at ss with
every wire load doubled, outside CI. Each run makes its own block runs and
trains its own codes. The runs are ``build/signoff/ll_ss``, ``ll_ss_cold`` and
``ll_ss2x`` (the targets ``lane-long-ss``, ``lane-long-ss-cold`` and
``lane-long-ss-wire2x``) on the cells of commit e9d82cb, schematic with the
model on the same bits, on an 8-core machine shared with two clean-clone CI
runs, ``make cases`` and a ``make wire2x`` run that was stopped (load average up
to 31).

.. list-table:: Two whole PRBS9 periods
   :header-rows: 1

   * - Figure
     - Source
     - ss
     - ss_cold
     - ss, doubled wire loads
   * - Trained trim, ref A, ref B, slip
     - logic on model
     - 47, 22, 22, 6
     - 64, 21, 21, 6
     - 56, 21, 21, 6
   * - Simulated bits, bits compared
     - schematic
     - 1115, 1024
     - 1115, 1024
     - 1115, 1024
   * - Bit errors, TX, RX
     - schematic
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Runs of ones and zeros covered
     - schematic
     - 9, 8
     - 9, 8
     - 9, 8
   * - Decisions behind the eye, A, B
     - schematic
     - 532, 531
     - 532, 531
     - 532, 531
   * - Eye height A, B (mV)
     - schematic
     - 199.18, 188.64
     - 198.03, 187.69
     - 183.53, 168.90
   * - Eye width A, B (UI)
     - schematic
     - 0.630, 0.674
     - 0.668, 0.719
     - 0.607, 0.674
   * - Margin to ones A, B (mV)
     - schematic
     - 107.45, 101.96
     - 103.44, 97.74
     - 108.18, 98.49
   * - Margin to zeros A, B (mV)
     - schematic
     - 91.73, 86.67
     - 94.59, 89.95
     - 75.35, 70.41
   * - Model eye height A, B on the same bits (mV)
     - model
     - 174.73, 164.13
     - 179.00, 167.37
     - 163.67, 146.13
   * - Model eye width A, B on the same bits (UI)
     - model
     - 0.609, 0.625
     - 0.645, 0.667
     - 0.642, 0.651
   * - Model against schematic, height and width (%)
     - model, schematic
     - 13.0, 3.4
     - 10.8, 3.4
     - 13.5, 5.8
   * - Energy (pJ/bit)
     - schematic
     - 0.2606
     - 0.2610
     - 0.2893
   * - Time points, Newton iterations
     - 
     - 28778, 120379
     - 29623, 133992
     - 28973, 119838
   * - CPU s: block runs, deck, whole run
     - 
     - 577.9, 4071.6, 4655.2
     - 557.8, 4717.1, 5416.3
     - 574.3, 4086.4, 4668.1

Every run compared 1024 bits with no error, at the pad or after the
deserialiser, and held PRBS9's run of nine ones and its run of eight zeros. The
narrowest eye is slicer A's at ss with doubled wire loads, 0.607 UI, against the
0.55 UI of the eye width row, and the lowest is slicer B's there, 168.9 mV,
against 120 mV. The model agrees within 13.5 % on height and 5.8 % on width.

On the former cells (commit 116e29e, 320-fin follower and pull-down and no data
delay) the same runs gave slicer A 0.507 UI at ss and 0.494 UI with doubled
wire loads, below the row. The three attempts that restored the width, with
their runs, are in the failure note on the eye width at ss over two PRBS9
periods.

Each run took 78 to 90 CPU-minutes, of which the deck took 4072 to 4717 CPU s
for 1115 simulated bits (3.7 to 4.2 CPU s a bit) and the block runs 558 to
578 s.

Other rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Source and run
   * - Trim: monotonic, largest step, range
     - monotonic at every corner; 1.457 ps at ss and 1.221 ps at ss_cold (at
       most 3); 62.67 ps at ff (at least 38)
     - schematic, trim bench of the clean-clone CI run of commit 78810fe
   * - Slicer offset after reference training, 32 seeds a corner
     - 10.2 mV at tt, 13.7 at ss, 14.2 at ss_cold, 8.9 at ff (at most 15)
     - schematic offsets and taps, logic on model, offset bench of the same run
   * - Slicer clock spacing with mismatch
     - not shown by the offset bench, whose spacing run reads long against the
       lane (offset notes, Results). The lane's trim sweep gives the
       spacing at the trained code as 60.53 ps at ss and 60.52 ps at ss_cold,
       and with mismatch at ss it falls more than 2 ps short of one UI (at most
       2 either way; open in ``signoff/pending``). Shared part at most 0.41 ps
       in the offset bench
     - schematic: the lane's trim sweep in the same CI run; a transistor
       run of the RX clock path at ss outside CI, six seeds of ``delvtrand``
       on ``clock_rx``, the spine, ``delay_trim`` and ``clock_buf``, 59.88 to
       61.92 ps; offset bench of the same run for the shared part
   * - Channel loss at 8 GHz
     - 2.500 dB (2.45 to 2.55)
     - channel model, the same run
   * - Logic bench and reset test
     - 0 failures, 0 unknown outputs
     - logic on model, the same run
