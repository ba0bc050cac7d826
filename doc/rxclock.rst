Receive clock path
==================

``clock_rx`` restores the forwarded clock once for the slice, and
``clock_spine`` carries it along the slice to the ``delay_trim`` of each of the
17 bits. In each bit it passes through ``delay_trim`` and ``clock_buf`` to the
two slicers and ``clkdiv_rx``. The trim moves the sampling edge over one UI
plus the line skew, so the deskew loop always finds a clean run. Where an edge
of the eye lies beyond an end of the range, as at tt and ff (code 0) and
ss_cold (code 80), the loop keeps the middle of the run it sees, off the eye
centre (datasheet, Drift after training). One trim serves both slicers, so
``ckn`` should rise one UI (62.5 ps) after ``ckp``. At the trained codes and
nominal wire loads it rises 60.5 to 61.4 ps after it (datasheet). The divider
gives both 4 GHz phases for the deserialisers, and 2 GHz and 1 GHz for the
logic.

Clock spine
-----------

``clock_spine`` takes ``ckr`` from ``clock_rx`` and drives a trunk that runs 18
bump pitches, about 450 µm, along the slice, with 90 fF of wire. One inverter
at each of the 17 taps gives that bit's ``delay_trim`` a sharp edge, so the
trims load the trunk only through their buffers and every trim sees an edge
like the one it was designed with. Five slvt inverters taper by two to two and
a half from the input, 72 over 54 fins (126 in all, the load on
``clock_rx``), through 168 over 128, 400 over 300 and 840 over 640 to 1680
over 1280 fins on the trunk, and each tap inverter has 90 over 72 fins. Every
tap is six inversions from ``in``.

We buffer a driven trunk rather than chain repeaters from tap to tap. A chain
would put up to 17 repeater delays in front of the far bit, all of it
untracked delay that drifts with the supply, where the trunk puts five stages
and one tap inverter in front of every bit. The wire is extracted as
capacitance only, as the kit notes state, and the plan gives only the 90 fF,
so the trunk has no resistance and every tap switches at the same instant. A
real trunk would delay its far taps against its near ones by its RC delay. Each
bit's trim takes up that skew, and an RC delay does not move with the supply,
though it does with temperature. We did not model it.

The high time of the clock is the spacing of the slicer clocks for all 17 bits,
so the spine must not change it. A threshold shift in a device moves only the
edge that the device drives, and moves it the more, the slower that edge is.
The gentle taper therefore keeps every edge short, and each PMOS is wider than
its NMOS so that the rising and falling edges match. The smallest stages set
most of the spread, so at commit f24216e the input stage grew from 9 over 7 to
72 over 54 fins and the tap inverters from 20 over 16 to 90 over 72, with the
stages between scaled to keep the taper. A first design with three stages
tapering by seven spread the high time half as much again as the five-stage
design (see the failure note on the spine's input stage).

The figures below come from the spine deck (``benches/spine.sp``), run behind a
corner header by hand with ngspice, one thread and a 1 ps maximum step, at
commit f28eeae (runs ``build/spine_deck/spine_CORNER_wN``, schematic). A copy
of the ``clock_rx`` output stage (80 over 192 fins), driven by 15 ps edges,
drives the spine, the 16 near taps carry the 12-fin pass gate and 18-fin split
inverter of another bit's trim, and the far tap drives the real ``delay_trim``
at code 40. The spine and the copy move together in the drift run, by 10 mV
each way. Delays run from the spine's input to the far tap at mid-supply, and
the edge times from 20 to 80 percent of the supply at the far tap. The energy
is that of the spine's supply over eight periods after the first nanosecond, so
it includes the charge of the 17 trim inputs.

.. list-table:: Spine deck, spine input to the far tap (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - ss, wires doubled
   * - delay, rising and falling, ps
     - 24.17 and 23.26
     - 31.13 and 29.99
     - 28.24 and 27.13
     - 20.30 and 19.58
     - 32.63 and 31.30
   * - high time at the far tap less that at the input, ps
     - -0.91
     - -1.14
     - -1.11
     - -0.72
     - -1.33
   * - rise and fall time at the far tap, 20 to 80 percent, ps
     - 3.07 and 2.93
     - 4.07 and 3.74
     - 3.44 and 3.21
     - 2.54 and 2.49
     - 4.48 and 3.98
   * - swing at the far tap, fraction of the supply
     - 1.07
     - 1.05
     - 1.07
     - 1.07
     - 1.05
   * - energy of the spine, fJ per 8 GHz cycle
     - 566.3
     - 495.1
     - 462.0
     - 689.9
     - 548.0
   * - delay change for 10 mV more, rising and falling, ps
     - -0.22 and -0.24
     - -0.35 and -0.36
     - -0.35 and -0.34
     - -0.15 and -0.17
     - -0.37 and -0.38
   * - run and CPU time
     - ``spine_tt_w1``, 127 s
     - ``spine_ss_w1``, 126 s
     - ``spine_ss_cold_w1``, 124 s
     - ``spine_ff_w1``, 140 s
     - ``spine_ss_w2``, 109 s

Every run printed ``failures = 0``. The far tap swings from rail to rail at
every corner, a few percent beyond the rails where the edges couple through the
gates, with edges of 2.5 to 4.1 ps, and 4.5 ps at ss with every wire load
doubled. The delay of 20 to 31 ps (33 ps with doubled wire loads at ss) is
untracked and drifts by 0.15 to 0.38 ps per 10 mV. The former spine took 24
to 39 ps and drifted by 0.18 to 0.49 ps per 10 mV at nominal wire loads, in the
deck of commit 85d9b26.

The spine shortens the high time by 0.72 to 1.14 ps at nominal wire loads and
by 1.33 ps with them doubled, where the former spine changed it by 0.13 ps at
most. A hand run of the tt deck with more measurements
(``build/hand/spine_in_edges_tt``, commit f28eeae, schematic) found the spine
input rising in 4.53 ps and falling in 3.03 ps (20 to 80 percent), because of
the copy's narrow PMOS, and 0.73 ps of the 0.91 ps arising at the input stage.
The shortening is part of the slicer clock spacing, which the ratio of the
``clock_rx`` output stage sets (see Clock receiver).

At tt one cycle takes 566 fJ, which serves 16 bits over two bit times, so the
spine counts 0.0177 pJ per bit. That is 3.4 times the former spine's 165 fJ and
exceeds, on its own, the 0.01 pJ per bit that the plan gives the whole
forwarded-clock path at one sixteenth. The lane's energy figure includes it
through vdd_clk_rx.

Threshold mismatch was run on the former spine alone as a design check,
outside the project's benches, and was not rerun on the present one. A script
wrote the spine deck's circuit with ``delvtrand`` on each of the 44 spine
devices, drawn from 25 mV over the root of its fin count (seeds 0 to 31), a
copy of the former ``clock_rx`` output stage on a bench supply and the input
stage of a trim on every tap, and ran it at a 1 ps maximum step
(``build/hand/mc_CORNER_SEED``, commit 22735cc, schematic).

.. list-table:: High time at the far tap less that of ``ckr`` under mismatch of the former spine, 32 seeds
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - standard deviation, ps
     - 0.32
     - 0.40
   * - lowest and highest, ps
     - -0.91 and +0.65
     - -1.08 and +0.91
   * - standard deviation of the delay, rising and falling, ps
     - 0.22 and 0.18
     - 0.30 and 0.20

One sigma on one device at ss_cold moved the high time by 0.19 and 0.22 ps in
the 16-fin input stage, 0.10 and 0.11 ps in the second stage, 0.10 and 0.12 ps
in the tap inverter and 0.07 ps or less in every other device, 0.37 ps as a
root sum of squares. The input stage set most of the spread, and a wider input
gate was expected to cut it, which is what the present spine does with its
126-fin input and 162-fin tap inverters. The spine deck was not run with
mismatch on the present spine.

Delay trim
----------

``delay_trim`` carries the clock on two chains of 14 slvt inverters of 36
fins, ``a1`` to ``a14`` and ``b1`` to ``b14``, which run in anti-phase. A
12-fin pass gate gives ``a0`` from ``in`` and an 18-fin inverter gives its
complement ``b0``, with about the same delay at tt. Every node pair, from
``a0``/``b0`` to ``a14``/``b14``, is held in anti-phase by a pair of 12-fin
cross-coupled inverters, a third of a chain stage. An 18-fin and a 36-fin
inverter buffer ``a14`` to ``out``, and ``b14`` drives an equal 18-fin dummy.
``out`` has the polarity of ``in``.

Each trim step is a pair of equal loads on the same node of both chains, so
one load sits on a rising node and the other on a falling node. A load is a
12-fin NMOS switch, whose gate is ``tk``, into a 60-fin NMOS gate capacitor.
Step k sits on pair 1 + (k mod 12), so the load grows evenly along the chains.
Pairs 0, 13 and 14 carry no step, which keeps the edges into the output
buffer equally sharp at every code.

The widths are set by threshold mismatch. Each bit trains its own trim, but the
spacing of its two slicer clocks still follows the high time that the trim
passes on, and no code can correct that. The spread falls with the root of the
fin count, so since commit f24216e the chains, the split and the loads are
three times the width of the former six-fin design. The keeper on every pair,
where the former design had one on every second pair, makes the two chains
average their mismatch at every stage. The loads grew with the chains to keep
the step.

The two chains and the keepers remove the duty error at its source. A
single-ended line of switched loads lets the high time of the clock drift with
the code and, at ss with doubled wire loads, grow until pulses are lost (see
the note on duty error building up along a single-ended trim line). Here each
keeper pair switches at the crossing of its two nodes, and both chains see the
same loads. On the former six-fin chains, with doubled wire loads, the
output's high time stayed within 1.5 ps of its input's at every code run (wire
sweeps under Results).

A closed switch shows the gate capacitor to its node. An open switch hides it
behind the switch, so code 0 costs only the switch drains. The gate
capacitance tracks the drive over the corners better than a fixed capacitor.
On the former chains the mean step at ss was about 1.6 times that at ff (trim
bench runs ``final_trim_ss`` and ``final_trim_ff``, commit cb14c44).

The control lines drive only gates, so ``tk`` carries no load current. An
open step leaves its capacitor node floating, with no DC path, and it keeps
the charge of the last code. The operating point is therefore not defined,
and every deck that contains ``delay_trim`` starts its transient with
``uic``. On the former chains a jump from code 0 to 40 at tt (run
``d4_tt_jump_0_40``) disturbed one pair of slicer clock edges, and the next
pair was settled.

.. list-table:: Devices of the RX clock blocks
   :header-rows: 1

   * - Block
     - FinFETs
     - Wire capacitors
   * - delay_trim, chains, split, keepers and buffer
     - 126
     - 32
   * - delay_trim, 80 steps
     - 320
     - 160
   * - clock_buf
     - 14
     - 3

.. list-table:: Ports of delay_trim
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - in
     - 8 GHz from its ``clock_spine`` tap, rail to rail
   * - ``t0`` to ``t79``
     - in
     - thermometer code, static, each asserted ``tk`` adds one step
   * - ``out``
     - out
     - to ``clock_buf``, same polarity as ``in``
   * - ``vdd``, ``vss``
     - supply
     -

Clock receiver
--------------

``clock_rx`` restores the forwarded clock at the far end of the clock line
once for the slice and drives the input of ``clock_spine``. The pad swings
0.36 V at tt and 0.26 V at ss_cold with edges shaped by the line. A 400 fF
capacitor couples the pad to ``bias``, the input of an inverter biased at its
own switching point through 1.5 kohm, and three restoring inverters follow.
The capacitor is about seven times the gates on ``bias``, so ``bias`` keeps
most of the pad swing. The resistor is half of the former 3 kohm because the
capacitance on ``bias`` doubled, so ``bias`` settles as fast as with the former
128-fin stages.

.. list-table::
   :header-rows: 1

   * - Stage
     - PMOS, NMOS fins (slvt)
     - Reason
   * - biased inverter (``bias`` to ``amp``)
     - 256, 256
     - slices the pad edge, the slowest in the path
   * - ``stage1``
     - 256, 256
     - slices the edge of ``amp``, the next slowest
   * - ``stage2``
     - 192, 192
     - sharp edge into the output stage
   * - ``stage3``
     - 80, 192
     - drives the spine input (126 fins and 2 fF); the PMOS at five twelfths
       of the NMOS sets the high time of ``ckr``, and so the slicer clock
       spacing, which the lane's trim sweep gives as 60.53 ps at ss at
       the trained code (datasheet)

The spacing of the slicer clocks follows the high time of the clock that
``clock_rx`` and the spine hand to all 17 bits, and no bit may trim that shared
part, since one bit's training would pass its own error to the other sixteen.
A threshold shift in a stage moves its switching point, so the rising and
falling edges cross it one earlier and one later, by the shift over the slope
of that stage's input. The first two stages see the slowest edges. With
two-fin lvt devices there, the high time of the spine's tap spread with a sigma
of about 1.6 ps at tt and 2.8 ps at ss_cold (failure note "High time of the
forwarded clock spread by mismatch in clock_rx"). The spread falls with the
root of the fin count and with the overdrive, so these stages are wide and
slvt. They were doubled from 128 fins at commit f24216e, together with the
trim chains and the spine.

The figures in the rest of this section come from the former cells (a 128-fin
biased inverter and ``stage1``, a 96-fin ``stage2``, a 24 over 48 ``stage3``,
200 fF and 3 kohm, into the former spine with its 16-fin input) and were not
rerun on the present ones. The offset testbench's settling run gave the share
of ``clock_rx`` alone (each seed's ``clock_rx`` with 2 fF on its output, driven
by the replayed line): the ``ckr`` high time moved by +0.31 ps at worst at tt
(sigma 0.13 ps) and +0.56 ps at ss_cold (sigma 0.22 ps), runs ``v6_tt`` and
``v6_ss_cold`` (schematic), and +0.50 ps at ss and +0.23 ps at ff. With 64 fins
in the first two stages the same run gave +0.70 ps at ss_cold (sigma 0.27 ps, a
run that was not committed), so doubling the width gained less than the root of
two. The spine set most of the shared part, which reached +0.68 to +1.32 ps
over the corners (offset testbench, section Results).

Width costs little here, since ``clock_rx`` is counted at one sixteenth. With
its input held at the switching point, where every stage sits at mid-supply,
the former ``clock_rx`` drew 3.7 mA at tt: at most 2.6 mW, or 10 fJ per bit at
one sixteenth of 16 Gb/s. The present stages are about twice as wide, and their
current was not measured. The gates on ``bias`` took 13 % of the coupled swing
(0.312 V at ``bias`` for 0.357 V at the pad at tt). The offset testbench's line
run starts from zero and lasts 1.5 ns, and in the settling run that follows,
``bias`` at the start of a period moved 35 mV at tt and 23 mV at ss_cold in
the first 0.25 ns, and less than 0.05 mV a period after 1.75 ns, so it settled
within about 3.3 ns of start-up, inside the 5 ns allowed. ``ckr`` rose in
3.3 ps and fell in 1.7 ps (20 to 80 %) into the former spine at tt, and in
4.2 ps and 2.1 ps at ss_cold.

Clock buffer
------------

``clock_buf`` splits the trimmed clock into ``ckp``, which follows ``in``, and
its complement ``ckn``. A first inverter ``split`` feeds both branches. The
true branch then has an always-on transmission gate where the complement
branch has an inverter, so both branches have two stages. A pair of six-fin
lvt cross-coupled inverters between ``ckp`` and ``ckn`` pulls the crossing to
mid-swing. Each 24-fin output drives one slicer clock input, the divider and
3 fF of wire.

The spacing of the two slicer clocks sets the sizes. Every path device is slvt
and about three times the width that the loads alone would need, because
threshold mismatch in this block moves ``ckn`` against ``ckp`` directly. The
PMOS of ``split`` has 15 fins against 12 in the NMOS, which centres the spacing
over the corners (see the notes on slicer clocks more than one UI apart through
clock_buf and on slicer clock spacing spread by mismatch).

.. list-table:: Slicer clock spacing less one UI, ps (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - without mismatch, codes 0 to 80
     - +0.45 to +1.10
     - -1.20 to +0.67
     - 0.00 to +1.14
     - +0.22 to +1.01
   * - 32 seeds at their trained trims
     - -0.16 to +1.22
     - -1.04 to +0.85
     - -0.42 to +1.40
     - 0.00 to +1.03

The first row is from the trim sweeps of the blocks runs
``spacing_blocks_CORNER`` (``--at wire_scale=1``), the second from the offset
runs ``spacing_offset_CORNER``, both at commit ``7053543``. Mismatch alone
moves the spacing by -0.98 to +0.98 ps at ss and -0.67 to +0.67 ps at tt.

At one trim code ``ckp`` now arrives 4.6 to 4.9 ps earlier at tt, 7.4 to 8.7
ps at ss and 2.1 to 2.9 ps at ff than with the former lvt buffer of five to
eight fins, so training settles seven codes higher at ss and ss_cold and the path at the
trained code stays as long as before. The buffer takes 0.0077 pJ per bit at
tt against 0.0039 pJ per bit before, measured on its own supply in the spacing
deck of the offset testbench (schematic, a run outside CI at commit
``7053543``).

.. list-table:: Ports of clock_buf
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - in
     - ``delay_trim`` output
   * - ``ckp``
     - out
     - slicer A and the divider, follows ``in``
   * - ``ckn``
     - out
     - slicer B and the divider, complement of ``ckp``
   * - ``vdd``, ``vss``
     - supply
     -

RX divider
----------

``clkdiv_rx`` has three master-slave toggle stages of static latches, each a
transmission gate, a NAND with the active-low internal reset, a clocked keeper
and an output inverter. In the first stage the master is transparent while
``ckp`` is low, so ``c4m`` toggles on falling edges of ``ckp``, and the slave
copies it on rising edges as ``c4s``. The second stage is clocked by ``c4s``
and gives ``c2``, which toggles on rising edges of ``c4s``. The third stage is
clocked by ``c2`` and gives ``c1``. Every output has its own buffer, and each
complement lags its true output by about one small inverter delay.

``rst`` asserts the internal reset at once. Its release is retimed by two
latches on ``ckp``, so the internal reset always falls while ``ckp`` is high.
During reset the master input of the first stage is forced low, so after the
release ``c4m`` first rises on the next falling edge of ``ckp``, ``c4s`` on
the following rising edge, ``c2`` on that same ``c4s`` edge and ``c1`` on the
first rising edge of ``c2``. The start phase of every output is therefore
fixed by the clock edge that follows the fall of ``rst``.

.. list-table:: Ports of clkdiv_rx
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ckp``, ``ckn``
     - in
     - from ``clock_buf``
   * - ``rst``
     - in
     - high holds every output low, released on a known clock edge
   * - ``c4m``, ``c4mb``
     - out
     - 4 GHz, toggles on falling edges of ``ckp``, to deserialiser A
   * - ``c4s``, ``c4sb``
     - out
     - 4 GHz, toggles on rising edges of ``ckp``, to deserialiser B
   * - ``c2``, ``c2b``
     - out
     - 2 GHz, toggles on rising edges of ``c4s``, to both deserialisers and
       the logic (``rx_ck2``)
   * - ``c1``, ``c1b``
     - out
     - 1 GHz, toggles on rising edges of ``c2``, to the logic (``rx_ck1``)
   * - ``vdd``, ``vss``
     - supply
     -

Testbench
---------

Apart from one check run of the ``rxclock`` testbench at tt, every figure in
this section and every run that it names come from the former cells, before
commit f24216e, and were not rerun on the present ones. The deck itself
follows the present cells since commit f28eeae.

The ``rxclock`` testbench drives ``clock_spine`` from a copy of the
``clock_rx`` output stage (80-fin PMOS, 192-fin NMOS, slvt) with 15 ps input
edges and 2 fF of wire, and ``delay_trim`` sits at the spine's far tap, with
the 12-fin pass gate and 18-fin split inverter of another bit's trim on each
near tap. The spine has its own supply and its energy is printed at one
sixteenth. The deck had the spine added at commit 374b344 and was run with it
at tt only (see Results). The other figures of it below are from the deck
without the spine, whose trim input was the former copy of the output stage
itself and high for half a period within 0.6 ps at every corner. ``clock_buf``
carries 3 fF of wire on each output and drives the two real slicers and
``clkdiv_rx``, whose outputs drive two deserialisers and the logic buffers
through 2 fF of wire. Every ``tk`` is held through 2 kohm. The deck sweeps
codes 0 to 4, 7, 8, 20, 40, 60 and 76 to 80 and measures both edges from the
trim input to its output, stage group by stage group through ``a4`` and
``a10``, so that no group is longer than one period. At each code it also
prints the spacing from ``ckp`` rising to ``ckn`` rising and the high time of
the trim input. The largest step is taken between neighbouring codes, and the
wide gaps only confirm that the delay grows. At code 40 it measures the clock
quality, the divider edges and the energy over one period of ``c1`` (16 bits).
Every run starts from ``uic`` because the open steps float. Like the other
block decks, the deck carries no corner. It runs behind a corner header or
through the sign-off tool, which supplies the models, ``.temp`` and the corner
parameters.

On the present cells the deck ran once at tt to check that it still runs
(``make locked-rxclock-tt``, run ``build/locked/tt/rxclock``, commit f28eeae,
schematic, about 16 minutes on one core of a loaded machine, CPU time not
recorded). It printed ``failures = 0`` and ``clock_failures = 0``, and the
delay grew with every code run. Its spacing figures do not stand for the
slice. The copy of the output stage turns the 15 ps source edges into a spine
input high for 58.77 ps (hand run ``spine_in_edges_tt``, see Clock spine), the
trim input is high for 57.86 ps, and ``ckn`` rises 57.75 to 58.65 ps after
``ckp``. In the slice ``stage3`` is driven by ``stage2`` and not by these
edges. Two figures of the run bear on the design. The range at tt is 71.7 ps
on the rising and 70.8 ps on the falling edge, against 83.4 ps with the
six-fin chains, and ``delay_trim`` with its controls takes 0.188 pJ per bit at
code 40, six times the 0.031 pJ per bit of the six-fin trim.

Apart from the trim table, the figures below come from three further schematic
benches built on the same blocks with the former lvt ``clock_buf``, named by
their runs.

* The trim sweeps (``d4_<corner>_sweep_<codes>_w1``) step the code by one
  every three periods and measure, for every code, the first rising and the first falling input
  edge launched at least 10 ps after the control settles, through
  ``delay_trim`` and ``clock_buf`` to ``ckp`` rising and ``ckn`` rising. Both
  edges leave ``clock_buf`` before the next code. The spacing is the input
  high time plus the falling-edge delay less the rising-edge delay. The
  deserialisers are replaced by 1 fF on ``c4m`` and ``c4s``. Every clock period
  of ``ckp`` and ``ckn`` is printed, so a swallowed pulse shows as a period of
  250 ps.
* The wire sweeps (``d4_<corner>_sweep_<codes>_w2``) repeat the trim sweep
  with wire_scale 2.
* The path runs (``p_<corner>_path_c40_dv<mV>_w1``) simulate 3 ns of the
  whole forwarded clock at code 40. ck8 passes two bench inverters, the TX predriver and
  ``driver_nn``, the 2 mm line with 120 fF pads, ``clock_rx`` with the 2 fF of
  the RX top on ``ckr``, ``delay_trim``, ``clock_buf``, both slicers,
  ``clkdiv_rx`` and both deserialisers. Each RX clock block has its own supply.
  The pad crossing is taken at the middle of the pad swing, and the edges are
  measured after 2.4 ns.

Results
-------

Every figure in this section comes from runs on the former cells, at the
commits named with them, all before commit f24216e: ``delay_trim`` with
six-fin chains and two-fin keepers on every second pair, ``clock_rx`` with
128-fin first stages and a 24 over 48 output stage, and, in the runs that
include it, the spine of 9 over 7 to 420 over 320 fins. None was rerun on the
present cells. All figures come from the schematic. None comes from the model.

The trim figures come from the trim bench (see Trim bench) on the cells of
that commit, in the runs ``build/signoff/final_trim_CORNER`` at commit cb14c44, which held
each code for a window of several half periods. The path runs, the wire sweeps
and the rxclock testbench run further down were made with the former lvt
``clock_buf`` of five to eight fins and were not repeated. At one trim code the
present buffer brings ``ckp`` 4.6 to 8.7 ps earlier (see Clock buffer), and its
energy is given there.

The trim bench now sweeps one code a clock period (runs
``build/signoff/trim2_CORNER`` at commit 48871ea). Its largest steps are 1.44,
2.04, 1.57 and 1.33 ps and its ranges 82.57, 110.81, 92.30 and 68.90 ps at tt,
ss, ss_cold and ff, within 0.21 ps of the table below, and the trim notes
compare the two sweeps code by code.

.. list-table:: Trim bench, every code from 0 to 80, wire_scale 1
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - delay at code 0, rising and falling, ps
     - 93.36 and 94.16
     - 124.04 and 124.56
     - 113.04 and 113.74
     - 75.92 and 76.67
   * - delay at code 40, rising and falling, ps
     - 129.41 and 129.96
     - 173.88 and 174.51
     - 154.20 and 154.90
     - 105.38 and 105.69
   * - delay at code 80, rising and falling, ps
     - 175.98 and 177.04
     - 234.94 and 236.75
     - 205.41 and 206.46
     - 144.87 and 145.60
   * - range, rising and falling, ps
     - 82.63 and 82.88
     - 110.89 and 112.20
     - 92.37 and 92.73
     - 68.95 and 68.93
   * - largest step, rising and falling, ps
     - 1.34 and 1.44
     - 1.91 and 1.80
     - 1.53 and 1.48
     - 1.27 and 1.33
   * - smallest step, rising and falling, ps
     - 0.61 and 0.47
     - 0.85 and 0.70
     - 0.70 and 0.62
     - 0.31 and 0.29
   * - monotonic on both edges
     - yes
     - yes
     - yes
     - yes
   * - CPU time of the run, s
     - 299
     - 303
     - 309
     - 297

The delays run from the trim input rising to ``ckp`` rising and from the trim
input falling to ``ckn`` rising, so they include ``clock_buf``. The range at ff
is 68.9 ps against the 64 ps of one UI plus the line skew, and the largest step
at the slow corners is 1.91 ps against 3 ps. At ss the steps from an even code
to the next odd one are 0.24 ps longer on average than those from an odd code,
on both edges. Steps on even pairs share their nodes with a keeper, which is
the likely cause, but this was not checked. The slicer clock spacing over the
codes is given under Clock buffer and stays within 1.20 ps of one UI.

.. list-table:: Trim sweeps with wire_scale 2, former lvt clock_buf
   :header-rows: 1

   * - Figure
     - ss
     - ss_cold
     - tt
     - ff
   * - codes run
     - every code from 48 to 80
     - every fourth code
     - every fourth code
     - every fourth code
   * - pulses of ``ckp`` lost
     - none
     - none
     - none
     - none
   * - periods of ``ckp``, ps
     - 124.3 to 127.6
     - 124.1 to 132.4
     - 124.6 to 131.1
     - 124.9 to 129.9
   * - ``ckt`` high time less input high time, ps
     - -1.5 to -0.2
     - -0.5 to 0.7
     - 0.3 to 0.5
     - 0.3 to 0.5
   * - smallest swing of ``a7``, ``b7``, ``ckp``, ``ckn``, fraction of VDD
     - 0.91
     - 0.98
     - 0.99
     - 1.00
   * - run and CPU time
     - ``d4_ss_sweep_48_80_s1_w2``, 381 s
     - ``d4_ss_cold_sweep_0_80_s4_w2``, 179 s
     - ``d4_tt_sweep_0_80_s4_w2``, 166 s
     - ``d4_ff_sweep_0_80_s4_w2``, 215 s

The clock keeps every pulse at every code run. A swallowed pulse would show as
a period of 250 ps. The longer periods come from the code changes, which add
up to four steps at once. With doubled wires the rising edge at ss takes
287.4 ps at code 80. At ss the falling edges of the top codes reach ``ckn``
after the next code change, so the sweep gives no spacing there. A run at
code 80 alone (``d4_ss_c80_w2``) gave 61.3 ps. At ss_cold the spacing stays
within 61.9 to 63.3 ps, at tt within 62.9 to 63.3 ps and at ff within 62.9 to
63.2 ps. The range at ff grows to 78.8 ps.

With the slvt ``clock_buf`` and doubled wire loads, the trim sweeps of the block
runs in the lane runs ``new_lane2x_tt``, ``new_lane2x_ss`` and ``lane_wire2x``
(commit cb14c44, every eighth code) numbered every clock edge after the marker,
so no pulse was lost at the codes swept. The slicer clock spacing less one UI
lies within 0.79 to 1.30 ps at tt, 0.58 to 1.81 ps at ss_cold and 0.74 to
1.30 ps at ff. At ss it lies within -1.06 to +1.11 ps from code 0 to 72 and
reaches -2.17 ps at code 80, outside the 2 ps window. The lane trained at ss
with doubled loads settled at code 13, where the spacing is +0.75 ps.

.. list-table:: Whole forwarded clock path at code 40, wire_scale 1, former lvt clock_buf
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - ``rxclk_pad`` rising to ``ckp`` rising, ps
     - 159.6
     - 222.4
     - 200.3
     - 125.2
   * - ``rxclk_pad`` falling to ``ckn`` rising, ps
     - 163.5
     - 226.7
     - 204.8
     - 127.3
   * - of which ``clock_rx``, rising and falling, ps
     - 25.8 and 29.4
     - 40.1 and 44.2
     - 38.4 and 42.5
     - 17.9 and 19.8
   * - ``ckr`` high time, ps
     - 62.3
     - 61.7
     - 62.2
     - 62.6
   * - ``ckn`` rising after ``ckp`` rising, ps
     - 62.55
     - 62.03
     - 62.52
     - 62.75
   * - ``ckp`` rising after ``ckn`` rising, ps
     - 62.48
     - 62.99
     - 62.52
     - 62.28
   * - energy of delay_trim with its controls, pJ per bit
     - 0.031
     - 0.027
     - 0.025
     - 0.038
   * - energy of clock_buf, pJ per bit
     - 0.004
     - 0.004
     - 0.004
     - 0.004
   * - energy of clkdiv_rx, pJ per bit
     - 0.004
     - 0.004
     - 0.003
     - 0.004
   * - energy of the three blocks, pJ per bit
     - 0.039
     - 0.035
     - 0.032
     - 0.047
   * - run and CPU time
     - ``p_tt_path_c40_dv+0_w1``, 158 s
     - ``p_ss_path_c40_dv+0_w1``, 142 s
     - ``p_ss_cold_path_c40_dv+0_w1``, 106 s
     - ``p_ff_path_c40_dv+0_w1``, 132 s

Of the 222.4 ps from ``rxclk_pad`` to ``ckp`` at ss, ``clock_rx`` takes 40.1
ps, ``delay_trim`` and ``clock_buf`` take 131.8 ps at code 0, and code 40 adds
50.3 ps. The 2 fF of wire on ``ckr`` adds about 7 ps to ``clock_rx`` at ss. The
energy plan allows 0.04 pJ per bit for these three blocks at tt, and with the
former buffer they used 0.039 pJ per bit there. The present buffer takes 0.0077
pJ per bit in place of 0.0039, so with the former trim the three blocks take
about 0.043 pJ per bit at tt and exceed their share of the plan by about 0.003
pJ per bit. The whole lane takes 0.1168 pJ per bit at tt (``new_lane_tt``,
commit 5c3e3d5, schematic), against 0.5 required and 0.3 as the stretch goal.
The six-fin trim alone took 0.031 pJ per bit, against 0.0069 pJ per bit for
the single chain of two-fin stages before it.

.. list-table:: Drift of the path at code 40, former lvt clock_buf
   :header-rows: 1

   * - Figure
     - ``ckp``
     - ``ckn``
   * - per 10 mV more on vdd_rx at ss, ps
     - -1.50
     - -1.90
   * - per 10 mV less on vdd_rx at ss, ps
     - 1.63
     - 2.00
   * - from ss_cold to ss, ps
     - 22.1
     - 22.0

The supply runs are ``p_ss_path_c40_dv+10_w1`` and ``p_ss_path_c40_dv-10_w1``.
With the slvt ``clock_buf`` the former ``delay_trim`` and ``clock_buf`` alone
move 19.7 ps on the rising and 19.6 ps on the falling edge from ss_cold to ss
at code 40 (trim bench runs ``final_trim_ss`` and ``final_trim_ss_cold``,
commit cb14c44), and ``clock_rx`` adds 1.7 ps on both edges in the path runs.
The drift from ss_cold to ss stays about a third of a UI. The trained lane
tolerates it only within the eye-width margin of the budget, and the datasheet
states the temperature change after training that it allows.

.. list-table:: rxclock testbench at tt, run ``rxclock_tt`` (689 CPU s), former lvt clock_buf
   :header-rows: 1

   * - Figure
     - tt
   * - delay of delay_trim alone at codes 0, 40 and 80, rising, ps
     - 75.9, 112.4 and 159.4
   * - range, rising and falling, ps
     - 83.4 and 83.4
   * - largest step between neighbouring codes run, rising and falling, ps
     - 1.27 and 1.28
   * - monotonic over the codes run
     - yes
   * - ``ckn`` rising after ``ckp`` rising over the codes run, ps
     - 62.69 to 62.88
   * - ``ckn`` falling after ``ckp`` rising at code 40, ps
     - 1.0
   * - crossing of ``ckp`` and ``ckn``, fraction of VDD
     - 0.53
   * - ``c4m`` after ``ckp`` falling, ps
     - 28.0
   * - ``c4s`` after ``ckp`` rising, ps
     - 28.3
   * - ``c2`` after ``c4s`` rising, ps
     - 31.0
   * - ``c1`` after ``c2`` rising, ps
     - 28.7
   * - first ``c4m`` rise after the preceding ``ckp`` fall, ps
     - 27.7
   * - energy of delay_trim, clock_buf and clkdiv_rx, pJ per bit
     - 0.0310, 0.0039 and 0.0042, total 0.0391

The deck printed ``failures = 0`` and ``clock_failures = 0``. The first rise of
``c4m`` after the reset comes one ``c4m`` delay after a falling edge of
``ckp``, so the divider starts on a known edge.

With the spine ahead of the trim and the slvt ``clock_buf`` the deck ran at tt
(``signoff sim benches/crossed.toml rxclock --corner tt --out build/signoff/spine_rxclock_tt``,
commit 374b344, schematic). Its CPU time was not recorded; it took about 14
minutes on one core of a loaded machine.

.. list-table:: rxclock testbench at tt with the spine, run ``spine_rxclock_tt``
   :header-rows: 1

   * - Figure
     - tt
   * - high time at the trim input, ps
     - 62.57
   * - delay of delay_trim alone at codes 0, 40 and 80, rising, ps
     - 76.1, 112.6 and 159.4
   * - range, rising and falling, ps
     - 83.35 and 83.27
   * - largest step between neighbouring codes run, rising and falling, ps
     - 1.27 and 1.28
   * - monotonic over the codes run
     - yes
   * - ``ckn`` rising after ``ckp`` rising over the codes run, ps
     - 62.57 to 62.77
   * - crossing of ``ckp`` and ``ckn``, fraction of VDD
     - 0.59
   * - ``c4m`` after ``ckp`` falling, ``c4s`` after ``ckp`` rising, ps
     - 25.6 and 28.2
   * - energy of the spine at one sixteenth, delay_trim, clock_buf and
       clkdiv_rx, pJ per bit
     - 0.0052, 0.0311, 0.0076 and 0.0042

The deck printed ``failures = 0`` and ``clock_failures = 0``. It printed
``skew_ps`` = 126.4, one period too many, because it took the tenth edge of
each clock from the start of the run (see the failure note on the rxclock skew);
the deck now takes the ``ckn`` fall next to the ``ckp`` rise and was not rerun.

Code jumps
----------

The figures in this section come from runs at commits cb14c44 and 3bc9e4e, on
the former cells (six-fin trim chains and, in the run at 3bc9e4e, the former
spine), and were not rerun on the present ones.

The deskew loop moves the trim one code per word, also on the way to a sweep's
start and to the chosen code, because a write that jumps many codes while the
clock runs might shorten a half period below a divider stage's transition time
or dump stale charge on the chain, so that ``clkdiv_rx`` gains or loses an edge
and every word rotates. The ``trim_jump`` bench (``python3 -m stolvo.trim_jump``,
run by ``make trim-jump``) looks for that slip on the schematic.

It uses the deck of the trim bench (``clock_spine`` with the trim at its far
tap, ``delay_trim``, ``clock_buf``, both slicers and ``clkdiv_rx``, as in Trim
bench, Deck) with a clock that has no marker,
because the marker would take an edge from the divider. The divider is released
after two and a quarter periods. Each run holds code 16 from power-up and then writes 0, 31
and 12 in turn, 12 periods apart, so the writes are 16 to 0, 0 to 31 and 31 to
12. All lines of a write switch together, as a register write does, through
2 kohm each. The later writes also meet the charge that the earlier ones left on
the open steps. The eight runs at a corner put the writes at eighths of a
period after a rising edge of the clock source. Before each write we take the
last rise of ``c1``, and after it the first rise at least 0.4 ns later. With no
edge gained or lost they are a whole number of divider periods (eight periods
of ``ckp``) apart, and a lost edge moves ``c1`` one period of ``ckp`` later.
The trim delay changes by less than half a period at any of these writes, so it
cannot be read as a slip. The bench also prints the shortest high or low time of
``ckp`` in the 0.4 ns after each write.

.. list-table:: Code jumps at eight clock phases, runs ``build/signoff/trim_jump_CORNER``
   :header-rows: 1

   * - Figure
     - ss
     - ss_cold
     - ff
   * - runs in which the divider slipped, 16 to 0
     - 0 of 8
     - 0 of 8
     - 0 of 8
   * - runs in which the divider slipped, 0 to 31
     - 0 of 8
     - 0 of 8
     - 0 of 8
   * - runs in which the divider slipped, 31 to 12
     - 0 of 8
     - 0 of 8
     - 0 of 8
   * - shortest ``ckp`` high or low time, 16 to 0, ps
     - 49.8
     - 51.0
     - 52.6
   * - shortest ``ckp`` high or low time, 0 to 31, ps
     - 62.1
     - 61.9
     - 62.4
   * - shortest ``ckp`` high or low time, 31 to 12, ps
     - 46.3
     - 47.5
     - 49.3
   * - CPU time of the eight runs, s
     - 701
     - 677
     - 774

All figures come from the schematic, in the runs made by ``make trim-jump`` at
commit cb14c44 with the slvt ``clock_buf``, before the spine stood ahead of the
trim. With the spine and a 1 ps maximum step the bench ran at ss
(``signoff sim signoff/stolvo.toml trim_jump --corner ss --out build/signoff/spine_trim_jump_ss``,
commit 3bc9e4e, schematic). No write slipped the divider at any of the eight
phases, the shortest ``ckp`` high or low times were 49.9, 62.2 and 46.0 ps for
the three writes, and the eight runs took 1480 CPU s. It was not run with the
spine at ss_cold and ff. No write slipped the divider at any
phase or corner. A write that lowers the code shortens a high or low time of
``ckp`` (the trim delay falls by 17.5 ps for 16 to 0 and by 24.6 ps for 31 to
12 at ss), to 46.3 ps at the least, which is still well above the transition
time of a divider stage. A write that raises the code only lengthens one.

This reading holds only while a write changes the trim delay by less than half a
period, which the three writes do (at most 37.2 ps, 0 to 31 at ss). A larger
jump does slip the divider. In one further run at ss with the former lvt
``clock_buf``, not part of the bench, the same deck wrote 80 to 0, 0 to 80 and
80 to 40 at phase 0. At the write from 80 to 0 the edge that was inside
``delay_trim`` left it early, ``ckp`` went low for only 15.6 ps, and the first
rise of ``c1`` after the write came eight periods and 14 ps after its last rise
before it. The trim delay alone moves it 110.9 ps earlier (code 80 to 0 in the
trim bench at ss), so the divider lost that edge. The writes from 0 to 80 and
from 80 to 40 moved ``c1`` by 111.0 ps and -61.2 ps, the change of the trim
delay, and slipped nothing.

The loops still move one code per word, because a jump of 80 codes slipped the
divider. Jumps of 32 to 79 codes, and writes during a divider reset, were not
run.

What was not run
----------------

* Mismatch in ``delay_trim`` outside the offset testbench. Its spacing run
  puts ``delvtrand`` on every device of the path at code 40 only, and there
  ``delay_trim`` and ``clock_buf`` spread the spacing with a sigma of 1.25 to
  2.40 ps (offset testbench, section Results).
* A closed-loop corrector that senses ``ckp`` rising to ``ckn`` rising. The
  spacing follows the ``ckr`` high time one to one, and a duty error of the TX
  clock or the line reaches the slicers. In the path runs ``ckr`` was high for
  61.7 to 62.6 ps.
* Wire_scale 2 at ss below code 48, and every code between the fourth codes
  at the other corners.
* The path at codes other than 40, and the vdd_rx drift at corners other than
  ss.
* The operating point without ``uic``. The open steps float, so it was not
  attempted.
* The path runs, the trim and wire sweeps and the rxclock testbench with the
  slvt ``clock_buf``. The trim bench does not measure the high time of ``ckt``,
  the periods of ``ckp`` or the swing of the chain nodes, so these were last
  measured with the former buffer.
* The rxclock testbench with the spine at corners other than tt.
* Resistance of the spine's trunk, and the skew between its taps that would
  follow from it.
* The trim, path, wire and jump runs and the ``rxclock`` testbench's figures on
  the present cells (commits f24216e and 116e29e). Their figures in this note
  are from the former cells.
* The spine deck with doubled wire loads at tt, ss_cold and ff on the present
  spine, and threshold mismatch on the present spine.
* The current and the settling of the present ``clock_rx``.
* ``clock_rx`` at skewed process corners, which the specification does not
  list. Its nominal high time rests on the ratio of its NMOS and PMOS.
