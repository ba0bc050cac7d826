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
   * - ``vdd_tx``, ``vdd_rx``, ``vdd_clk``, ``vss``
     - supply
     - 0.7 V ± 5 %

Port timing
-----------

``tx_d`` is launched by the logic on the rising edge of ``tx_ck2`` and must settle
no later than 150 ps after it; ``ser8to4`` re-latches every bit on the edge of its
own stream. ``rx_d`` is captured on the falling edge of ``rx_ck2``. In the lane
the logic sits behind a kit inverter pair on every clock and data bit, which is
its clock insertion delay, so ``tx_d`` launches from the simulated ``tx_ck2`` edge
and ``rx_d`` is read at the simulated ``rx_ck2`` falling edge. The flow of the
logic, which closes these ports with propagated clocks, is not built yet.

Margins at nominal and doubled wire loads
-----------------------------------------

The lane figures come from the schematic: the transistor lane of each corner on
the codes that the real logic trained on the link model of the same corner, 128
PRBS9 bits compared end to end with two switching neighbours. The nominal loads
and the doubled loads at tt and ss come from the CI run of commit 1af078a
(``signoff run`` through ``.ci/run`` on 2026-12-20). The doubled loads at ss_cold
and ff come from ``make wire2x`` on commit 99b8401 with the same lane and model
code. A margin is the worse slicer's lowest 1 above its own reference, or its
reference above the highest 0, at its own sampling instants.

.. list-table:: Lane and model at each corner, nominal / doubled wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - Trained trim, ref A, ref B, slip
     - logic on model
     - 59, 26, 27, 6 / 42, 26, 26, 6
     - 20, 22, 22, 6 / 43, 21, 22, 5
     - 32, 21, 21, 6 / 13, 22, 21, 6
     - 27, 34, 34, 5 / 21, 33, 32, 5
   * - Bit errors in 128 (TX, RX)
     - schematic
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Eye height A, B (mV)
     - schematic
     - 321.8, 310.7 / 322.7, 314.2
     - 179.5, 189.9 / 181.4, 170.5
     - 188.7, 193.9 / 183.3, 192.7
     - 387.7, 402.2 / 408.4, 425.9
   * - Eye width A, B (UI)
     - schematic
     - 0.811, 0.799 / 0.784, 0.773
     - 0.604, 0.636 / 0.614, 0.569
     - 0.670, 0.685 / 0.635, 0.654
     - 0.908, 0.899 / 0.871, 0.888
   * - Margin to ones A, B (mV)
     - schematic
     - 177.9, 149.2 / 171.3, 156.7
     - 100.1, 88.4 / 98.8, 77.8
     - 104.7, 92.0 / 79.3, 96.9
     - 214.6, 243.8 / 236.5, 270.5
   * - Margin to zeros A, B (mV)
     - schematic
     - 143.9, 161.5 / 151.4, 157.5
     - 79.4, 101.5 / 82.7, 92.8
     - 84.1, 101.9 / 104.0, 95.8
     - 173.2, 158.4 / 171.8, 155.5
   * - Model against schematic, height and width (%)
     - model, schematic
     - 0.4, 6.4 / 1.3, 7.5
     - 3.6, 9.4 / 6.7, 14.1
     - 3.7, 3.6 / 4.6, 5.5
     - 0.4, 3.4 / 0.8, 7.9
   * - Eye at 1e-15, worse slicer (UI), 2 mV and 0.5 ps rms
     - model
     - 0.570 / 0.535
     - 0.321 / 0.308
     - 0.369 / 0.383
     - 0.706 / 0.632
   * - Training time (µs)
     - logic on model
     - 4.98 / 5.17
     - 4.90 / 5.02
     - 5.09 / 4.94
     - 5.22 / 5.15
   * - Energy (pJ/bit)
     - schematic
     - 0.1126 / 0.1185
     - 0.0863 / 0.1052
     - 0.0857 / 0.0910
     - 0.1165 / 0.1233
   * - Clock path ck8 to ckp at the trained code (ps)
     - schematic
     - 247.7 / 255.9
     - 279.3 / 358.9
     - 271.1 / 287.0
     - 167.0 / 175.8
   * - Its drift per 10 mV of vdd_rx (ps)
     - schematic
     - -2.92 / not run
     - -2.18 / -3.75
     - -2.69 / not run
     - -1.22 / not run
   * - Slicer clock spacing (ps), 62.5 within 2
     - schematic
     - 63.05 / 63.34
     - 63.06 / 62.68
     - 63.00 / 63.93
     - 62.78 / 63.16
   * - Least TX stream slack to its retiming edge (ps), at least 40
     - schematic
     - 90.4 / 83.5
     - 77.5 / 64.6
     - 80.7 / 68.6
     - 84.3 / 88.6

The TX stream slack comes from the TX chain bench at each corner and with
``--at wire_scale=2`` (the TX chain notes, Results). The drift is printed by the
blocks bench only, which CI runs with doubled loads at ss alone.

Margins that move by more than a tenth with doubled wire loads:

- The clock path at ss grows by 80 ps (29 %), because every trim and buffer node
  carries twice its wire, and training takes trim code 43 in place of 20 to put
  the slicer clocks back in the eye. Its drift per 10 mV grows from 2.2 to 3.8 ps,
  so the 22 ps that the path moves from ss_cold to ss at one code grows too. What
  a trained lane tolerates is given under Drift after training below.
- Slicer B at ss loses 12 % of its margin to ones (88.4 to 77.8 mV), 10 % of its
  height (189.9 to 170.5 mV) and 11 % of its width (0.636 to 0.569 UI), still above
  the 120 mV and 0.55 UI rows. The doubled pad and line loads slow the follower's
  rise, which the worse slicer sees first.
- At ss_cold slicer A's margin to ones falls from 104.7 to 79.3 mV (24 %) while
  its margin to zeros grows from 84.1 to 104.0 mV, because its trained reference
  moved one code up; its eye height moves by 3 %.
- Energy at ss grows by 22 % (0.0863 to 0.1052 pJ/bit), as the clock and data
  wires charge twice their wire capacitance.
- The TX stream slack falls by 17 % at ss (77.5 to 64.6 ps) and by 15 % at
  ss_cold (80.7 to 68.6 ps), where the TX divider delay is longest, and stays
  above 40 ps.
- At ff the estimate at 1e-15 falls by 10 % (0.706 to 0.632 UI), and both
  slicers' margins to ones grow by 10 to 11 % because their references trained
  one or two codes lower.

No doubled-load figure misses a binding row. Every other margin moves by less
than a tenth.

Drift after training
~~~~~~~~~~~~~~~~~~~~

The receive clock path (``clock_rx``, ``delay_trim``, ``clock_buf``) has no copy in
the data path, so any change of its delay after training moves both slicers'
sampling instants together inside the eye. We take the tolerance from the link
model. At the trained trim and reference codes both instants are moved early and
late until the estimate at 1e-15 (2 mV and 0.5 ps rms) no longer holds at the
trained references, and the lane tolerates the smaller shift of the two slicers
each way. The path speeds up with supply, so a vdd_rx rise after training moves
the instants early and a fall moves them late. Warming moves them late.

The tolerances are computed with the link model of commit 4ebc387 on the block
runs and trained codes of the sign-off run of commit 1a905af, which gave the same
codes, model eyes and clock path figures as the CI run of the table above. The
blocks bench at tt on commit 4ebc387 (run ``drift_blocks_tt``) printed the same
tt figures end to end. The supply steps combine these tolerances with the drift
per 10 mV of the table above.

.. list-table:: Shift of the sampling instants that the trained lane tolerates
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
     - ss, doubled loads
   * - Early, slicer A, B (ps)
     - model
     - 16.52, 16.48
     - 6.65, 7.21
     - 8.37, 8.87
     - 23.86, 24.14
     - 6.57, 8.09
   * - Late, slicer A, B (ps)
     - model
     - 20.00, 19.15
     - 13.38, 12.82
     - 14.68, 14.18
     - 20.24, 19.96
     - 12.69, 11.76
   * - Lane, early and late (ps)
     - model
     - 16.48, 19.15
     - 6.65, 12.82
     - 8.37, 14.18
     - 23.86, 19.96
     - 6.57, 11.76
   * - vdd_rx rise and fall after training (mV)
     - model, schematic
     - 56.4, 65.5
     - 30.5, 58.8
     - 31.1, 52.7
     - 195.6, 163.6
     - 17.5, 31.3

The drift between the corners comes from the schematic. The path runs of the
receive clock notes (``p_ss_path_c40_dv+0_w1`` and ``p_ss_cold_path_c40_dv+0_w1``)
give 22.1 ps from ss_cold to ss at code 40. In the block runs of the sign-off run
above the sampling instant moves against the data by 24.4 ps late at the code
trained at ss_cold (32) and by 21.3 ps early at the code trained at ss (20).

The trained lane does not tolerate these:

- A change of temperature across the range. Warming from ss_cold to ss moves
  the instants 22 to 24 ps late, where the lane trained at ss_cold tolerates
  14.18 ps, and cooling from ss to ss_cold moves them 21 ps early, where the lane
  trained at ss tolerates 6.65 ps. On the model of the other corner the ss_cold codes
  leave the ss instants 1.8 ps inside the edge of the opening and the ss codes
  leave the ss_cold instants 0.2 to 0.9 ps inside it, both less than the 4.0 ps
  that the random jitter takes at 1e-15, so the estimate fails either way. The
  lane must be retrained after a temperature change. Read linearly, which no run
  checks, the drift at the trained codes allows about 30 °C of cooling after
  training at ss and about 60 °C of warming after training at ss_cold.
- The whole supply range at the slow corners. A lane trained at ss or ss_cold
  tolerates a vdd_rx rise of about 30 mV, less than the 70 mV from 0.665 to
  0.735 V, and with doubled loads at ss only 17.5 mV. At tt and ff the whole
  range of ±5 % is tolerated.
- Supply and temperature drift together. Their shifts add, and the figures above
  each assume the other stays as it was at training.

The supply steps cover the clock path from ``ck8`` to ``ckp`` alone. The slicer's
own clock-to-sample delay on vdd_rx is not in them. The pending list keeps the
drift open.

Other rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Source and run
   * - Trim: monotonic, largest step, range
     - monotonic at every corner; 1.84 ps at ss and 1.53 ps at ss_cold (at most
       3); 68.4 ps at ff (at least 38)
     - schematic, trim bench in the CI run above
   * - Slicer offset after reference training, 32 seeds a corner
     - 23.4 mV at tt, 11.2 at ss, 11.1 at ss_cold, 98.9 at ff (at most 15;
       missed at tt and ff, see the pending list)
     - schematic offsets and taps, logic on model, offset bench in the CI run
   * - Channel loss at 8 GHz
     - 2.500 dB (2.45 to 2.55)
     - channel model, CI run
   * - Logic bench and reset test
     - 0 failures, 0 unknown outputs
     - logic on model, CI run
