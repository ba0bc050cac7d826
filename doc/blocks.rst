Blocks and their ports
======================

Every block is one subcircuit in ``circuits/``, named as the file. Ports are listed
inputs first, then outputs, with the supplies last (``vdd vss``). Every internal
net carries ``0.15f*cap_scale*wire_scale`` to ``vss``, and the longer nets of the
slice carry their stated loads in the tops (``circuits/tops/``).

Timing is given against the quarter-rate phase ``ck4_0``. One UI is 62.5 ps, so a
4 GHz period is 4 UI and a 2 GHz period is 8 UI. Serial bit order is word bit 0
first.

Transmit half
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Behaviour
   * - clkdiv_tx
     - ``ck4 ck4b rst ck2i ck2ib ck2q ck2qb ck1 ck1b vdd vss``
     - ``ck4`` is ``ck4_0`` and ``ck4b`` is ``ck4_180``. While ``rst`` is high,
       ``ck2i``, ``ck2q`` and ``ck1`` are low. After ``rst`` falls, ``ck2i``
       toggles on every rising edge of ``ck4`` and ``ck2q`` on every falling
       edge, so Q lags I by 2 UI. ``ck1`` toggles on every rising edge of
       ``ck2i``.
   * - ser8to4
     - ``d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd vss``
     - ``d[7:0]`` comes from the logic, launched on the rising edge of
       ``ck2i`` and settled no later than 150 ps after it. Stream ``sk`` carries
       ``d[k]`` and then ``d[k+4]`` of the same byte, 4 UI each. Streams 0 and 1
       change on Q edges and streams 2 and 3 on I edges.
   * - mux4to1
     - ``s0 s1 s2 s3 ck0 ck90 ck180 ck270 out vdd vss``
     - ``out`` carries ``sk`` while ``ck{90k}`` is high and the next phase is
       low, after a retiming latch on the opposite phase. The serial stream is
       ``d0 d1 ... d7`` of one byte, then the next byte.
   * - predriver
     - ``in up dn vdd vss``
     - ``up`` follows ``in`` and ``dn`` is its complement, tapered to the
       driver gates.
   * - driver_nn
     - ``up dn pad vdd vss``
     - NMOS source follower from ``vdd`` (gate ``up``), NMOS pull-down (gate
       ``dn``), and series resistor Rs to ``pad``. The pad swings from ground to
       about VDD less a threshold.

Forwarded clock
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Behaviour
   * - clock_rx
     - ``in out vdd vss``
     - AC-coupled, self-biased receiver of the low-swing forwarded clock,
       rail-to-rail ``out``; settles within 5 ns of start-up.
   * - clock_spine
     - ``in tap0 tap1 ... tap16 vdd vss``
     - Carries the restored clock along the slice to the 17 ``delay_trim``
       inputs (16 data bits and the spare). Every tap has the polarity of
       ``in``. ``tap16`` is the far end, where the single-bit tops put their
       own trim.
   * - delay_trim
     - ``in t0 t1 ... t79 out vdd vss``
     - 80 thermometer controls; each asserted ``tk`` adds one step of delay for
       both edges. ``out`` has the polarity of ``in``.
   * - clock_buf
     - ``in ckp ckn vdd vss``
     - ``ckp`` follows ``in`` and ``ckn`` is its complement, both sized for two
       slicers and the divider.

One ``clock_rx`` and one ``clock_spine`` serve the whole slice, on
``vdd_clk_rx``, and the energy counts them at one sixteenth. The spine drives a
trunk of 90 fF (18 bump pitches of about 25 µm) through five inverters of 72
over 54, 168 over 128, 400 over 300, 840 over 640 and 1680 over 1280 fins (PMOS
over NMOS, all slvt), and one inverter of 90 over 72 fins at each tap restores
a sharp edge for that bit's trim. Its input gate is 126 fins, the load on
``clock_rx``. Each stage is two to two and a half times the one before, so no
stage has a slow edge on which threshold mismatch would move the high time,
and the input stage and the tap inverters are wide because the smallest stages
set most of that spread. Each PMOS is wider than its NMOS so the two edges keep
their spacing. The wire is extracted as capacitance only, so the trunk is one
node and every tap sees the same edge. The spine has 44 FinFETs with 8316 fins
in all. In the single-bit tops and benches the 16 near taps carry the pass gate
and split inverter of another bit's trim, and this bit's trim sits at
``tap16``.

The four blocks from ``clock_rx`` on are untracked delay, because the data path has no copy of
them. Once the codes are trained, a change of their delay with supply or
temperature moves both slicers' sampling instants together inside the eye. The
blocks bench prints the path and its drift from the schematic, and from the link
model how far the instants may move at the trained codes before the estimate at
1e-15 fails.

.. list-table:: Clock path figures of the blocks bench
   :header-rows: 1

   * - Figure
     - Source
     - Meaning
   * - ``clock_path_ps``
     - schematic
     - ``ck8`` to ``ckp`` at the trained trim code
   * - ``clock_path_drift_ps_per_10mv``
     - schematic
     - its change for 10 mV more on vdd_rx and vdd_clk_rx together, from runs
       at ±10 mV
   * - ``model_drift_tolerance_a_early_ps``, ``..._late_ps``, and for ``b``
     - model
     - shift of that slicer's instant at which the estimate fails at its trained
       reference, each way; zero both ways when it fails unmoved
   * - ``model_drift_tolerance_early_ps``, ``model_drift_tolerance_late_ps``
     - model
     - the smaller of the two slicers each way, which the lane tolerates
   * - ``model_supply_rise_tolerated_mv``, ``model_supply_fall_tolerated_mv``
     - model, schematic
     - vdd_rx step after training that the path drift keeps within the lane's
       tolerance

The figures below are from the lane runs ``build/signoff/new_lane_CORNER`` at
commit 5c3e3d5, which print the same figures on the same block runs. The drift
and supply rows are from the blocks runs ``drift_blocks_ss`` and
``docs2_blocks_ss_cold`` at commit cb14c44, whose codes and tolerances equal
those of the lane runs. The cells are the divider ladder and the slvt
``clock_buf``.

.. list-table:: Clock path and drift at the trained codes, nominal wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - ``clock_path_ps``
     - schematic
     - 246.25
     - 279.95
     - 271.29
     - 165.00
   * - slicer clock spacing less one UI, ps
     - schematic
     - +0.55
     - +0.05
     - +0.45
     - +0.46
   * - ``model_drift_tolerance_a_early_ps``, ``..._b_...``
     - model
     - 14.71, 15.26
     - 7.91, 7.96
     - 8.40, 9.98
     - 20.31, 20.76
   * - ``model_drift_tolerance_a_late_ps``, ``..._b_...``
     - model
     - 21.28, 20.73
     - 12.35, 12.30
     - 14.61, 13.47
     - 21.45, 20.99
   * - ``model_drift_tolerance_early_ps``, ``..._late_ps``
     - model
     - 14.71, 20.73
     - 7.91, 12.30
     - 8.40, 13.47
     - 20.31, 20.99
   * - ``clock_path_drift_ps_per_10mv``
     - schematic
     - not run
     - -2.344
     - -2.785
     - not run
   * - ``model_supply_rise_tolerated_mv``, ``..._fall_...``
     - model, schematic
     - not run
     - 33.8, 52.5
     - 30.2, 48.4
     - not run

The table above is from before ``clock_spine``. With the spine ahead of the
trim we ran the blocks bench at tt, ss and ff
(``signoff sim signoff/stolvo.toml blocks --corner CORNER --out build/signoff/spine_blocks_CORNER``
at commit 374b344, schematic and model). The drift runs move vdd_rx and
vdd_clk_rx together, so ``clock_rx`` and the spine count in them.

.. list-table:: Clock path and drift at the trained codes with the spine, nominal wire loads
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ff
   * - trained trim code, before and now
     - model
     - 62 and 39
     - 27 and 47
     - 28 and 63
   * - ``clock_path_ps``, before and now
     - schematic
     - 246.25 and 246.66
     - 279.95 and 343.26
     - 165.00 and 219.78
   * - slicer clock spacing, ps
     - schematic
     - 62.81
     - 62.36
     - 62.87
   * - ``model_drift_tolerance_early_ps``, ``..._late_ps``
     - model
     - 15.11, 20.98
     - 7.48, 11.71
     - 10.09, 27.97
   * - ``clock_path_drift_ps_per_10mv``, vdd_rx and vdd_clk_rx
     - schematic
     - -2.999
     - -4.989
     - -2.900
   * - ``model_supply_rise_tolerated_mv``, ``..._fall_...``
     - model, schematic
     - 50.4, 70.0
     - 15.0, 23.5
     - 34.8, 96.4
   * - CPU time of the bench, s
     -
     - 647
     - 708
     - 743

At tt the trim took up the spine's 29 ps and the path at the trained code
stayed where it was. At ss it could not. Code 27 sat 38 ps above code 0 and the
spine adds 39 ps there, so the earlier eye would have needed the trim below code
0, and training chose the next eye, one UI later. The path grew by 63.3 ps to
343 ps, its drift rose to -4.99 ps per 10 mV, and the supply rise that a lane
trained at ss tolerates fell from 33.8 mV (with vdd_rx alone moved) to 15.0 mV.
Only a spine well under 38 ps at ss, with room for half an eye, would keep the
earlier eye, and driving the 90 fF of the trunk takes most of its 39 ps. At ff,
where the eye is wide, training chose code 63, 55 ps later than before, with
10.1 ps of early margin against 20.3 ps before. We did not look into where its
clean run ended. The rows of the bench (eye at 1e-15 and training time) hold at
ss and ff. The bench was not run at ss_cold.

The slow corners tolerate least. The lane trained at ss tolerates 7.91 ps early
and 12.30 ps late, and the lane trained at ss_cold 8.40 ps early and 13.47 ps
late. ``delay_trim`` and ``clock_buf`` alone move 19.7 ps from ss_cold to ss at
code 40 (trim bench runs ``final_trim_ss`` and ``final_trim_ss_cold``, commit
cb14c44, schematic), and ``clock_rx`` adds about 1.7 ps (path runs of the
receive clock notes). A trained lane therefore tolerates neither a change of
temperature across the range nor the whole supply range at the slow corners,
and it must be retrained after a temperature change. The datasheet gives the
drift after training at every corner (Drift after training).

Receive half
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Behaviour
   * - clkdiv_rx
     - ``ckp ckn rst c4m c4mb c4s c4sb c2 c2b c1 c1b vdd vss``
     - First stage divides the trimmed 8 GHz clock by two. ``c4m`` (master)
       toggles on falling edges of ``ckp`` and ``c4s`` (slave) on rising edges.
       ``c2`` toggles on rising edges of ``c4s`` and ``c1`` on rising edges of
       ``c2``. All outputs are low while ``rst`` is high.
   * - slicer
     - ``ck inp ref q qb vdd vss``
     - StrongARM with PMOS input pair and SR latch. Samples ``inp`` against
       ``ref`` on the rising edge of ``ck`` and holds the decision on ``q``
       until the next one.
   * - ref_ladder
     - ``a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 ref_a ref_b vdd vss``
     - Resistor divider of ``vdd`` with 63 taps from 0.0108 to 0.680 of the
       supply (7.56 mV steps at tt). Two 6-bit transmission-gate trees select
       ``ref_a`` and ``ref_b``, each with its decoupling capacitor. Code 0
       selects ``vss``.
   * - deser1to4
     - ``d c4 c4b c2 c2b q0 q1 q2 q3 vdd vss``
     - One slicer's 8 Gb/s stream into four 2 Gb/s outputs, all changing
       together after the rising edge of ``c2``. ``q0`` is the earliest bit.
