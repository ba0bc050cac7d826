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

``tx_d`` is launched by the logic on the rising edge of ``tx_ck2`` and must settle
no later than 150 ps after it; ``ser8to4`` re-latches every bit on the edge of its
own stream. ``rx_d`` is captured on the falling edge of ``rx_ck2``. In the lane
the logic sits behind a kit inverter pair on every clock and data bit, which is
its clock insertion delay, so ``tx_d`` launches from the simulated ``tx_ck2`` edge
and ``rx_d`` is read at the simulated ``rx_ck2`` falling edge. The flow of the
logic, which closes these ports with propagated clocks, is not built yet.

Margins at nominal and doubled wire loads
-----------------------------------------

The tables of this section and of the next two come from the former clock path,
before ``clock_spine``, the resized ``clock_rx`` and the retimed TX divider. The
figures of the present circuits at the nominal wire loads come from the
clean-clone CI run of commit 72642fc and are given in the README (Results),
together with the slicer offset missed at tt on them. ``make wire2x`` and ``make
lane-long`` have not yet been recorded on the present circuits.

The lane figures come from the schematic: the transistor lane of each corner on
the codes that the real logic trained on the link model of the same corner, 128
PRBS9 bits compared end to end with two switching neighbours. The nominal loads
come from the sign-off runs of the lane bench on commit 5c3e3d5 (``new_lane_tt``,
``new_lane_ss``, ``new_lane_ss_cold`` and ``new_lane_ff``). The doubled loads come
from runs on commit cb14c44, which keeps the same circuits and lane code:
``new_lane2x_tt`` and ``new_lane2x_ss`` (``--at wire_scale=2``) and ``make wire2x``
(run ``lane_wire2x``) at ss_cold and ff. A margin is the worse slicer's lowest 1
above its own reference, or its reference above the highest 0, at its own
sampling instants.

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
     - 62, 23, 23, 6 / 49, 22, 22, 6
     - 27, 23, 23, 6 / 13, 22, 22, 6
     - 39, 21, 22, 6 / 23, 21, 21, 6
     - 28, 27, 27, 5 / 22, 27, 27, 5
   * - Bit errors in 128 (TX, RX)
     - schematic
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Eye height A, B (mV)
     - schematic
     - 315.6, 301.7 / 323.3, 314.7
     - 183.0, 190.7 / 160.5, 174.8
     - 189.3, 193.9 / 179.8, 192.1
     - 386.9, 404.0 / 390.6, 406.5
   * - Eye width A, B (UI)
     - schematic
     - 0.811, 0.802 / 0.783, 0.780
     - 0.605, 0.620 / 0.566, 0.602
     - 0.667, 0.655 / 0.643, 0.656
     - 0.882, 0.865 / 0.827, 0.844
   * - Margin to ones A, B (mV)
     - schematic
     - 169.3, 145.1 / 175.4, 160.6
     - 98.2, 85.6 / 77.3, 90.7
     - 106.0, 85.3 / 87.9, 97.2
     - 191.4, 222.1 / 194.3, 225.5
   * - Margin to zeros A, B (mV)
     - schematic
     - 146.3, 156.7 / 148.0, 154.1
     - 84.7, 105.1 / 83.1, 84.1
     - 83.3, 108.6 / 91.9, 94.8
     - 195.5, 181.9 / 196.3, 181.0
   * - Model against schematic, height and width (%)
     - model, schematic
     - 0.0, 5.9 / 1.3, 7.2
     - 2.7, 9.3 / 7.3, 16.0
     - 3.7, 8.5 / 4.0, 8.3
     - 0.4, 3.6 / 0.3, 7.9
   * - Eye at 1e-15, worse slicer (UI), 2 mV and 0.5 ps rms
     - model
     - 0.576 / 0.544
     - 0.324 / 0.313
     - 0.368 / 0.386
     - 0.668 / 0.590
   * - Training time (µs)
     - logic on model
     - 4.90 / 5.07
     - 4.98 / 4.95
     - 5.06 / 5.00
     - 5.20 / 5.18
   * - Energy (pJ/bit)
     - schematic
     - 0.1168 / 0.1243
     - 0.0906 / 0.0969
     - 0.0894 / 0.0961
     - 0.1217 / 0.1284
   * - Clock path ck8 to ckp at the trained code (ps)
     - schematic
     - 246.2 / 256.0
     - 279.9 / 294.2
     - 271.3 / 285.1
     - 165.0 / 171.3
   * - Its drift per 10 mV of vdd_rx (ps)
     - schematic
     - -2.88 / not run
     - -2.34 / -1.83
     - -2.79 / not run
     - -1.00 / not run
   * - Slicer clock spacing (ps), 62.5 within 2
     - schematic
     - 63.05 / 63.58
     - 62.55 / 63.25
     - 62.95 / 63.75
     - 62.96 / 63.79
   * - Least TX stream slack to its retiming edge (ps), at least 40
     - schematic
     - 90.4 / 83.5
     - 77.5 / 64.6
     - 80.7 / 68.6
     - 84.3 / 88.6

The TX stream slack comes from the TX chain bench at each corner and with
``--at wire_scale=2`` (the TX chain notes, Results), and no TX circuit has changed
since. The drift is printed by the blocks bench only, and comes from the blocks
bench on commit cb14c44 (runs ``drift_blocks_*``). At ss the bench runs the
doubled loads with the nominal ones. Every blocks run trained the same codes and
printed the same clock path and model figures as the lane of its corner.

Margins that move by more than a tenth with doubled wire loads:

- At ss slicer A loses 21 % of its margin to ones (98.2 to 77.3 mV) and 12 % of
  its height (183.0 to 160.5 mV), and slicer B loses 20 % of its margin to zeros
  (105.1 to 84.1 mV). With the doubled pad and line loads the edges are slower,
  and at their instants A's lowest 1 falls by 28 mV and B's highest 0 rises by
  14 mV. Training takes trim code 13 in place of 27 and both references one code
  (7.2 mV) lower. A's width falls by 6 % to 0.566 UI, still above the 0.55 UI
  row, and the model's width against the schematic grows from 9.3 to 16.0 %,
  within the 20 % row.
- At ss the lane's drift tolerance falls from 7.91 to 5.01 ps early (37 %) and
  grows from 12.30 to 13.81 ps late, because the trained instant sits nearer the
  early edge of the held run. Its effect on the supply range is given under
  Drift after training below.
- At ss_cold slicer A's margin to ones falls from 106.0 to 87.9 mV (17 %) and its
  margin to zeros grows from 83.3 to 91.9 mV (10 %), because at the same
  reference code A's lowest 1 sits 18 mV lower and its highest 0 9 mV lower.
  Slicer B's margin to ones grows from 85.3 to 97.2 mV (14 %) and its margin to
  zeros falls from 108.6 to 94.8 mV (13 %), because its reference trained one
  code lower. Both eye heights move by 5 % or less.
- At tt slicer B's margin to ones grows from 145.1 to 160.6 mV (11 %), because
  both references trained one code (7.6 mV) lower.
- At ff the estimate at 1e-15 falls by 12 % (0.668 to 0.590 UI), with trim code
  22 in place of 28. The eye heights and margins at ff move by 2 % or less.
- The TX stream slack falls by 17 % at ss (77.5 to 64.6 ps) and by 15 % at
  ss_cold (80.7 to 68.6 ps), where the TX divider delay is longest, and stays
  above 40 ps.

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

The tolerances are printed with the model figures of each lane run above
(``new_lane_*`` and, for the doubled loads at ss, ``new_lane2x_ss``). The supply
steps combine them with the clock path's drift per 10 mV of the table above, and
the blocks bench prints them. The reference ladder is a divider of vdd_rx, so a
trained reference moves by its own fraction of any vdd_rx change after training,
about 2.5 mV per 10 mV at the reference of about 175 mV trained at tt (from the
divider ratio, not simulated).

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
     - 14.71, 15.26
     - 7.91, 7.96
     - 8.40, 9.98
     - 20.31, 20.76
     - 5.01, 5.76
   * - Late, slicer A, B (ps)
     - model
     - 21.28, 20.73
     - 12.35, 12.30
     - 14.61, 13.47
     - 21.45, 20.99
     - 14.55, 13.81
   * - Lane, early and late (ps)
     - model
     - 14.71, 20.73
     - 7.91, 12.30
     - 8.40, 13.47
     - 20.31, 20.99
     - 5.01, 13.81
   * - vdd_rx rise and fall after training (mV)
     - model, schematic
     - 51.0, 71.9
     - 33.8, 52.5
     - 30.2, 48.4
     - 202.9, 209.7
     - 27.3, 75.3

The drift between the corners comes from the link model, built on the block runs
of ``new_lane_ss`` and ``new_lane_ss_cold``. At the code trained at ss_cold (39)
the sampling instants sit 25.1 to 25.5 ps later against the data at ss than at
ss_cold, and at the code trained at ss (27) they sit 21.9 to 22.5 ps earlier at
ss_cold than at ss.

The trained lane does not tolerate these:

- A change of temperature across the range. Warming from ss_cold to ss moves
  the instants 25 ps late, where the lane trained at ss_cold tolerates
  13.47 ps, and cooling from ss to ss_cold moves them 22 ps early, where the lane
  trained at ss tolerates 7.91 ps. On the model of the other corner the ss_cold
  codes leave the ss instants 0.2 to 0.9 ps inside the edge of the opening (the
  worst-case margin less the noise at 1e-15), less than the 4.0 ps that the
  random jitter takes at 1e-15, and the ss codes leave the ss_cold instants
  outside it, so the estimate fails either way. The lane must be retrained after a
  temperature change. Read linearly, which no run checks, the drift at the
  trained codes allows about 35 °C of cooling after training at ss and about
  55 °C of warming after training at ss_cold.
- The whole supply range at the slow corners. A lane trained at ss tolerates a
  vdd_rx rise of 33.8 mV and one trained at ss_cold 30.2 mV, less than the 70 mV
  from 0.665 to 0.735 V, and with doubled loads at ss only 27.3 mV.
  At tt and ff the whole range of ±5 % is tolerated.
- Supply and temperature drift together. Their shifts add, and the figures above
  each assume the other stays as it was at training.

The supply steps cover the clock path from ``ck8`` to ``ckp`` alone. The slicer's
own clock-to-sample delay on vdd_rx is not in them, and neither is the move of
the references with vdd_rx.

Other rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Source and run
   * - Trim: monotonic, largest step, range
     - monotonic at every corner; 2.04 ps at ss and 1.57 ps at ss_cold (at most
       3); 68.9 ps at ff (at least 38)
     - schematic, trim bench sweeping one code a period (``trim2_*``, commit
       48871ea)
   * - Slicer offset after reference training, 32 seeds a corner
     - 9.9 mV at tt, 10.8 at ss, 12.5 at ss_cold, 9.9 at ff (at most 15)
     - schematic offsets and taps, logic on model, offset bench
       (``final_offset_*``, commit fbf98fc)
   * - Slicer clock spacing with mismatch, 32 seeds a corner
     - -1.07 to +1.38 ps from one UI over the four corners (at most 2 either way)
     - schematic, offset bench (``final_offset_*``, commit fbf98fc)
   * - Channel loss at 8 GHz
     - 2.500 dB (2.45 to 2.55)
     - channel model, CI run of commit 1af078a
   * - Logic bench and reset test
     - 0 failures, 0 unknown outputs
     - logic on model, logic bench (``final_logic``)
