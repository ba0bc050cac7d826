Block characterisation
======================

The link model, the training harness and the lane take everything they know about
the transistors from one file per corner, the corner data. ``stolvo.blocks``
writes it. It runs a handful of small transistor decks at the corner, each holding
only the blocks it needs, every block as its subcircuit from the netlist of the
cells, loaded by its real next stage and driven through kit inverters with real
edges. Every resistor and capacitor of the decks scales with ``res_scale``,
``cap_scale`` and ``wire_scale``. ``characterise(corner, run_dir)`` returns the
data and writes ``corner_data.json`` in the run folder, the format that
``stolvo.model`` reads.

The benches ``blocks`` and ``lane`` of ``signoff/stolvo.toml`` call it first
(``python3 -m stolvo.lane``). Run alone, ``python3 -m stolvo.blocks`` reads the
corner from the environment in the same way, works in ``$SIGNOFF_DIR``, includes
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, prints its figures as
``name = number`` and exits with 1 when a simulation or a measurement fails.

Each of the two benches makes its own block runs in its own folder, so no figure
of one bench comes from a run of the other. The same corner data is also stored
for the logic and offset testbenches as ``tests/cases/corner_*.json``, which
``make cases`` regenerates from the blocks bench and stamps with the command that
made it and a digest of the circuits and code it depends on. A unit test fails
when the digest no longer matches the tree.

Runs
----

At most two ngspice runs go at a time. The clock runs come first because the others
take their timing from them.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Gives
   * - clock front
     - ck8 through the clock path to ``ckp`` and ``ckn``, trim code 0 and then 80
     - ``ck8_rise0_s``, the clock pad delay, the phase of ``ckr`` and the longest
       trim delay, for the schedules below
   * - TX clock
     - TX top with its bytes held at zero
     - the first ``tx_ck2`` edge after the divider release
   * - references
     - ``ref_ladder`` with both slicers on its outputs
     - ``ref_a`` and ``ref_b`` at every code
   * - trim sweep
     - the whole clock path with its loads, every eighth code from 0 to 80 in one
       transient
     - ``ckp_delay_s`` and ``ckn_delay_s`` at those codes, interpolated between
       them
   * - edges
     - TX top, bundle channel, RX pad and both slicers, neighbours quiet
     - ``rise_v``, ``fall_v``, the levels, ``first_bit_boundary_s``,
       ``tx_ck2_rise_s``
   * - coupled
     - six bundles with their drivers and slicers, one neighbour switching
     - the coupled responses and ``aggressor_boundary_s``

Every transient starts from power-up (``uic``) with a maximum step of 2.5 ps, as the
lane does, and keeps only its probes and the lines that its ``meas`` commands read.
Every response is resampled on a 0.5 ps grid (``step_s``). A
transient that ends before its stop time, a log with an error, a missing crossing or
a figure outside its expected range stops the characterisation.

Every clock, bit and reset source of the decks is a behavioural source whose edges
are tanh steps (``stolvo.sources``), as in the lane. A tanh step with a time
constant of half the old ramp time has that ramp's mid-swing slope and crosses
mid-swing at the same instant. We avoid PWL and PULSE sources because each of their
corners is a breakpoint, at which ngspice cuts its step to a tenth and restarts at
first order. At tt the edge run needed 4460 time points in place of 6862. The kit
inverters behind each source shape the edges that the blocks see, and the ck4
phases reach the slice port about 1 ps later than from the old ramps. A maximum
step of 5 ps would halve the time points again, but the edge run at tt then aborted
with a time step too small in the first kit inverter of ``ck4_0``, and 10 ps did the
same in the TX clock run, so the maximum step stays at 2.5 ps.

Data edges
----------

The TX top runs on the lane's clocks, divider reset and logic loads, and its bytes
enter on ``tx_d`` through kit inverter pairs 100 ps after each ``tx_ck2`` rising
edge, as in the lane. Those edges come from the TX clock run. The serial bits are
zeros, 49 ones from bit 29 and zeros again, so the line has settled for at least
24 UI before each edge. After a fall the line is within 0.01 mV of its final low
level 24 UI later, at tt and at ss. The channel is the three-line bundle, with both neighbours
held low by their own predriver and driver. The victim's far end carries its pad,
the 3 fF wire and both slicers, clocked at 8 GHz on opposite edges through kit
inverters at the middle of the data bit, where training puts them.

Time zero of each response is the ck4 rising edge at the slice port that opens the
mux window of the first bit of the new value. The run finds it from the mux output
and checks the bit index three ways. The mux output must change within one UI of a
phase edge of the expected phase (phase 90 for bit 29, phase 180 for bit 78), the
run of ones must last 49 UI at the mux, and the mux output must have stayed low for
24 UI before it. A bit off by one or two fails the phase check, and a stream
carrying the wrong half of a byte changes the run length by 4 UI.

The settled levels are the pad voltage averaged over the clock period before each
time zero. The level one UI after a lone rise is taken one UI after the rise
crosses the middle of the two settled levels.

Coupled responses
-----------------

We drive one neighbour at a time, with the other held low, because the bundle is
symmetric (equal coupling and shield capacitance on both sides), so the response to
either neighbour is the same. Each bundle has the victim, the switching neighbour and
the quiet one, each with its own predriver and driver, and the victim's two clocked
slicers. The neighbour's bits come from a source on the lane's aggressor grid (from
0.3 ns, 12 ps edges) through kit inverters on the aggressor supply, and its single
edge falls on bit 16.

.. list-table::
   :header-rows: 1

   * - Bundle
     - Victim
     - Neighbour
     - Used as
   * - low, rise
     - held low
     - rises at bit 16
     - ``victim_low.rise_v``
   * - low, fall
     - held low
     - high from bit 0, falls at bit 16
     - ``victim_low.fall_v``
   * - high, rise
     - high from bit 0
     - rises at bit 16
     - ``victim_high.rise_v``
   * - high, fall
     - high from bit 0
     - high from bit 0, falls at bit 16
     - ``victim_high.fall_v``
   * - high, quiet low
     - high from bit 0
     - low
     - settled level of high, rise
   * - high, quiet high
     - high from bit 0
     - high from bit 0
     - settled level of high, fall

The settled level removed from a high victim is the waveform of its quiet twin,
because the follower still creeps up after 16 UI. A low victim is periodic with the
slicer clocks before the edge, so its settled level is its last clock period before
time zero, repeated. Time zero is the neighbour's nominal boundary,
``aggressor_boundary_s + 16 UI``, where ``aggressor_boundary_s`` is 0.3 ns plus the
delay from the source to the predriver input, averaged over the rising and falling
edges of the four moving bundles. A response that moves within 20 ps of time zero,
before a neighbour edge can reach the far end, fails the run.

Clock path and true delays
--------------------------

The clock decks copy the forwarded-clock part of the TX top (the ck8 pin buffers,
predriver and driver), then the 2 mm clock line, ``clock_rx``, ``delay_trim``,
``clock_buf``, the two slicers' clock inputs and ``clkdiv_rx`` with the stated wire
loads. ck8 comes from the lane's source, except for one marker period at 2 ns that
is high for a whole period and then low for a whole period. The marker keeps the
average of the clock, so the AC-coupled receiver hardly moves, and it makes the
interval between two rising edges two periods and two intervals between falling
edges one and a half periods at every node of the path. At every node we number the
edges from the first one after the marker. The true delay of an edge is the time
from a ck8 port edge to the ``ckp`` (or ``ckn``) edge with the same number, so the
whole number of periods is counted and not assumed. The numbering fails if the
marker is missing, has the wrong pattern, or any edge is lost or added after it.
Start-up, which drops pulses while the receiver bias settles, is left out by
starting the search three and a half periods before the marker.

The trim lines are driven from sources through kit inverters, because tie cells
cannot switch. The eight lines that switch together share one node and one
inverter. ``clock_path_delay`` holds its code in the same groups of eight, with the
lines of a group that sit at one level on one node and one inverter, so it needs 10
or 11 inverters in place of 80. The clock front run lets the marker pass at code 0
and then raises the code to 80 one group of eight a period, 2.7 ns after the start,
and reads the longest trim delay from the last edges, six periods after the last
group. With code 80 held from the start, the pulse after the marker, which
``clock_rx`` narrows by about 5 ps after the long low, died in ``delay_trim`` at ss
with doubled wire loads and the edges could not be numbered. A group moves every
edge by less than a quarter period (15 ps at ss with doubled loads), so the
numbering holds through the climb. With the first ``delay_trim``, whose steps drew their load current
through the trim lines, lines held on tie cells gave 1.8 ps less delay at ss than
the same lines on inverters. The present steps load their lines with gates only.

The sweep measures codes 0, 8, 16 and so on to 80 in one transient, and the map is
interpolated linearly between them, because a sweep of all 81 codes took 11 to 12
CPU minutes a corner. The trim bench, which holds the step and range rows, is the
one to measure every code. Each code holds for a whole number of half
periods, enough for a rising and a falling edge to cross ``delay_trim`` after the
code change and before the next one. The clock front run gives the longest trim
delay, at code 80, and the phase of ``ckr``, and each change falls 19 ps before a
``ckr`` edge. For each code we take the first rising and the first falling edge
that enter ``delay_trim`` at least 15 ps after the change and leave it at least 8 ps
before the next, so no code is read from an edge that a change overtook. The
instant of each change is the measured crossing of its trim line, which must lie
within 15 ps of its schedule.

``ckp_delay_s`` runs from a ck8 rising edge at the port, and ``ckn_delay_s`` from the
nominal instant one UI after it, so it carries the duty error of ck8 at the port.
The model places every odd sample one UI after the even one before it and adds
``ckn_delay_s``. The slicer clock spacing is the ``ckn`` instant less the ``ckp``
instant less one UI.

``clock_path_delay(corner, run_dir, code, vdd_rx_v)`` runs the same clock path at one
code with ``vdd_rx`` set, and gives both delays from the first edges after 2.7 ns.

References
----------

A settled reference is a DC solution, so we sweep the code in one DC analysis, both
trees at the same code, with behavioural sources splitting the swept code into its
bits and kit inverters driving the code lines. We read the tree outputs and not the
ladder taps, because at ss the leakage of the unselected gates lifts the output
1.0 mV above ``vss`` at code 0. Each code needs dynamic gmin stepping to solve, and
its singular-matrix warnings are accepted only when every stepping completed.
Plain Newton iteration never solves a code, so the sweep runs with ``noopiter``
and goes straight to gmin stepping, with the same levels to the last printed digit.

Figures
-------

Schematic, at the nominal wire loads, from the block runs of the lane runs
``build/signoff/new_lane_CORNER`` at commit 5c3e3d5 (divider ladder and slvt
``clock_buf``). The corner data of these runs are the files in ``tests/cases/``
at commit 102f2eb.
The duty error and the code window are not stored in the corner data, and we
read them again from the waves of the same runs with the functions of
``stolvo.blocks``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss
     - ss_cold
     - ff
   * - settled low level, mV
     - edges
     - -0.003
     - 0.006
     - -0.003
     - -0.005
   * - settled high level, mV
     - edges
     - 499.0
     - 495.7
     - 445.8
     - 525.8
   * - level one UI after a lone rise, mV
     - edges
     - 409.1
     - 356.2
     - 334.8
     - 476.9
   * - first ``tx_ck2`` edge after the release, ps
     - TX clock
     - 1324.8
     - 1350.7
     - 1345.6
     - 1308.9
   * - boundary of serial bit 0, ps
     - edges
     - 1771.8
     - 1775.4
     - 1775.1
     - 1769.3
   * - coupled dip on a high victim, one neighbour, mV
     - coupled
     - -31.4
     - -30.4
     - -26.9
     - -36.4
   * - coupled bump on a high victim, one neighbour, mV
     - coupled
     - 27.9
     - 24.7
     - 23.2
     - 31.3
   * - coupled bump on a low victim, one neighbour, mV
     - coupled
     - 18.1
     - 13.3
     - 13.1
     - 24.9
   * - coupled dip on a low victim, one neighbour, mV
     - coupled
     - -24.5
     - -19.5
     - -18.3
     - -32.0
   * - neighbour bit 0 boundary, ps
     - coupled
     - 319.4
     - 323.0
     - 322.5
     - 316.9
   * - ``ckp`` delay at codes 0, 40 and 80, ps
     - trim sweep
     - 184.8, 221.1, 268.1
     - 247.9, 298.3, 361.0
     - 230.8, 272.5, 324.4
     - 146.0, 175.2, 215.1
   * - ``ckn`` delay at codes 0, 40 and 80, ps
     - trim sweep
     - 185.9, 221.6, 268.6
     - 248.6, 298.3, 359.8
     - 232.0, 272.9, 324.4
     - 146.7, 176.0, 215.8
   * - largest and smallest trim step, ps
     - trim sweep
     - 1.27, 0.72
     - 1.70, 1.02
     - 1.40, 0.86
     - 1.06, 0.55
   * - slicer clock spacing at code 40 and worst over the codes, ps
     - trim sweep
     - 0.5, 1.1
     - 0.0, -1.2
     - 0.4, 1.1
     - 0.8, 1.0
   * - duty error of ck8 at the port, ps
     - trim sweep
     - 0.99
     - 1.80
     - 1.43
     - 0.77
   * - references at codes 0 and 63, mV
     - references
     - 0.1, 476.2
     - 1.0, 452.4
     - 0.0, 452.4
     - 0.1, 500.0
   * - code window of the sweep, ps
     - clock front
     - 312.5
     - 312.5
     - 312.5
     - 250.0

Both slicers see the same reference levels to within 0.1 uV at every code. The
coupled figures are for one neighbour, and both neighbours of a line switching
together add up to about twice as much. The slicer clocks sit one UI apart within
1.2 ps at every code and corner, against 2 ps required. The worst is at ss, where
``ckn`` comes 1.2 ps early at code 80. The duty error of ck8 at the port is part
of that figure. Code 63 gives 0.68 of the supply at every corner.

``clock_path_delay`` at ss_cold and code 39, the trained code, gave 274.1 ps for
``ckp`` with ``vdd_rx`` 10 mV below the nominal and 268.5 ps with 10 mV above, whose
mean lies within 0.01 ps of the sweep at that code. With 10 mV more on ``vdd_rx``
the delays fall by 2.8 ps (``ckp``) and 3.1 ps (``ckn``). These are the drift runs
of the blocks run ``build/signoff/docs2_blocks_ss_cold`` at commit cb14c44
(schematic), whose block runs equal those of ``new_lane_ss_cold``.

Cost and what was not run
-------------------------

The table gives the CPU time and the accepted time points of each run, from
``signoff sim`` with the nominal wire loads on a machine loaded with other runs, so
the CPU times scatter by up to a third between repeats (the time points do not).
The old column is the bench before the tanh sources, the shorter edge and TX clock
runs, the shared trim drivers and ``noopiter``.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, old
     - tt, new
     - ss, old
     - ss, new
   * - clock front, s (points)
     - 56 (1676)
     - 23 (1403)
     - 58 (1673)
     - 28 (1400)
   * - TX clock, s (points)
     - 32 (1334)
     - 18 (918)
     - 38 (1334)
     - 22 (918)
   * - references, s
     - 74
     - 66
     - 85
     - 72
   * - trim sweep, s (points)
     - 99 (3181)
     - 74 (2536)
     - 103 (3156)
     - 74 (2548)
   * - coupled, s (points)
     - 52 (1421)
     - 53 (1188)
     - 51 (1427)
     - 39 (1182)
   * - edges, s (points)
     - 223 (6862)
     - 162 (3960)
     - 219 (6866)
     - 130 (3957)
   * - all block runs, s
     - 536
     - 396
     - 554
     - 366

The block runs of the present cells (divider ladder and slvt ``clock_buf``) were
made by the lane runs ``build/signoff/new_lane_CORNER`` at commit 5c3e3d5, under
the same load.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ss_cold
     - ff
   * - clock front, s (points)
     - 39 (1903)
     - 42 (1900)
     - 39 (1901)
     - 44 (1925)
   * - TX clock, s (points)
     - 26 (918)
     - 25 (918)
     - 27 (918)
     - 27 (918)
   * - references, s
     - 38
     - 79
     - 45
     - 90
   * - trim sweep, s (points)
     - 87 (2536)
     - 89 (2548)
     - 93 (2545)
     - 90 (2328)
   * - coupled, s (points)
     - 55 (1188)
     - 56 (1182)
     - 59 (1182)
     - 59 (1202)
   * - edges, s (points)
     - 176 (3960)
     - 174 (3957)
     - 174 (3957)
     - 197 (4026)
   * - all block runs, s
     - 422
     - 465
     - 436
     - 506

Every transient now takes about one time point per 2.5 ps, its maximum step, so
the sources no longer set the step. The edge run is still the largest, at 9.8 ns of
the TX top, the channel and the slicers. The trim sweep spends 2.7 ns of its 6.4 ns
waiting for ``clock_rx`` to settle before the first code. We kept that wait,
because at ss ``ckt`` still drops pulses until 1.4 ns and the delay from ck8 to
``ckr`` settles to 0.1 ps only near 2 ns, so an earlier marker would move the
delays or lose the count. Each code of the reference sweep needs about 210 Newton
iterations of gmin stepping, and a 1 Tohm shunt on every node or a smaller
iteration limit for the sweep made it slower.

The corner data in ``tests/cases/`` come from the lane runs ``new_lane_CORNER``
at tt, ss, ss_cold and ff with the nominal wire loads. With the wire loads doubled
the characterisation completed at every corner in the lane runs ``new_lane2x_tt``,
``new_lane2x_ss`` and ``lane_wire2x`` (ss_cold and ff) at commit cb14c44, whose
block runs took 416, 459, 423 and 486 CPU seconds at tt, ss, ss_cold and ff. With
the first ``delay_trim`` the characterisation at ss with doubled wire loads stopped
in the clock front run, because ``ckt`` toggled only four times in 2 ns at code 80.
