Offset testbench
================

Each slicer has an input-referred offset from the threshold mismatch of its
devices. The resistors of the reference ladder are ideal and carry no
mismatch, so the only mismatch of the ladder is in its selector trees and
their inverters. The reference search of the training logic sets each
slicer's reference on its own checker, so what is left after training is the
distance from the slicer's threshold (reference plus offset) to the centre of
its own eye. The offset testbench measures that residual on fixed mismatch
samples. It is the bench ``offset`` of ``signoff/stolvo.toml``
(``python3 -m stolvo.offset``) and prints the figures of the rows
``slicer_offset`` and ``offset_samples``.

Mismatch
--------

Every FinFET of both slicers, of the clock buffer and of the reference ladder
(selector trees and their inverters) gets the BSIM-CMG instance parameter
``delvtrand``. The spacing run adds every FinFET of the RX clock path ahead of
the clock buffer: ``clock_rx``, ``clock_spine``, ``delay_trim`` and the input
stages of the sixteen other trims that load the spine. Each shift is drawn
from a normal distribution with a sigma of ``vt_sigma_fin / sqrt(nfin)``.
``vt_sigma_fin`` is read from the corner's parameters (``SIGNOFF_VT_SIGMA_FIN``,
25 mV at every corner of the specification), never typed into the bench. A positive ``delvtrand`` makes an
ASAP7 device stronger on both flavours: on one fin of ``nmos_slvt`` and
``pmos_slvt``, 50 mV of ``delvtrand`` gave the drain current of 50 mV more
gate drive. The draws are symmetric, so the sign does not change the samples'
statistics.

The seeds are 1 to 32 at every corner. Each seed draws from its own stream
for each of the eight mismatched instances (slicer A, slicer B, clock buffer,
ladder, ``clock_rx``, ``clock_spine``, ``delay_trim`` and the sixteen trim input
stages on the spine), in the order of the devices in the netlist, so a device
added to one block leaves the draws of the others alone, and the first four
draw as they did before the clock path was added. ``delay_trim`` holds its
trim steps as subcircuits, so the bench expands them in place and every load
device of each step carries its own shift. The bench writes a copy of each
subcircuit per seed and instance with the shifts on its device lines
(``mismatch_cells.sp`` and ``mismatch_clock_path.sp`` in the run folder) and
prints the seeds and the sigma.

Transistor runs
---------------

The table gives the devices that carry ``delvtrand`` in each run.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Run
     - With mismatch
     - Without mismatch
   * - taps
     - ladder, both slicers
     - kit inverters on the code lines
   * - line
     - none
     - TX clock path, ``clock_rx``, spine, trim input stages
   * - settle
     - ``clock_rx``
     - one copy of ``clock_rx`` as the reference
   * - spacing
     - ``clock_rx``, ``clock_spine``, the sixteen trim input stages on the
       spine, ``delay_trim``, ``clock_buf``, both slicers
     - the four ``clkdiv_rx`` latches, and one whole copy as the reference
   * - thresholds
     - both slicers
     - the bench inverter of each clock

All runs use the corner's header and netlist and one thread each. The spine
comes from the netlist like every other block, so the spacing run follows the
spine that sign-off hands it.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What it gives
   * - taps
     - The operating point of every seed's ladder and of one without mismatch,
       three ladders per deck on ``vdd_rx``, the code lines driven by kit
       inverters and both outputs loaded by that seed's slicers (clock tied
       low). Every ladder node is read, with ``vss`` as the level of code 0,
       and each tree's selected output (``ref_a`` at code 32, ``ref_b`` at
       code 31) less its tap is added to all of that tree's codes. This drop
       is the leakage of the trees and stays below 80 uV. The ladder without
       mismatch must agree with the block run's reference table, and the
       bench prints how closely. The direct Newton iteration never converges
       with the slicers in reset, so the run goes straight to gmin stepping
       (``noopiter``), which gives the same operating point.
   * - line
     - The TX clock path as in the blocks runs (an ideal 8 GHz source, the two
       kit pin inverters, ``predriver`` and ``driver_nn``) into ``line2mm``
       with 120 fF pads, and at the far end ``clock_rx`` and the spine without
       mismatch, loaded as below. Twelve periods from zero. One period of the
       far end, starting a quarter period after a fall of the pad where it is
       flat, is kept as the pad voltage plus 50 ohm (over the root of
       ``cap_scale``) times the current into the pad: the source that, behind
       the line impedance, gives the recorded pad. Driving 33 receivers from
       one line would load it 33 times over, so each copy of the path gets this
       source through its own 50 ohm instead.
   * - settle
     - Every seed's ``clock_rx`` and one without mismatch, each from its own pad
       behind the line impedance, for 24 periods from the line run's state. The
       level of every node of each copy at the start of the replayed period
       presets the spacing run. The input of ``clock_rx`` settles through its
       feedback resistor over nanoseconds, so a copy whose input still moves by
       more than 0.2 mV in the last period fails the bench.
   * - spacing
     - One transient of every seed's RX clock path and one without mismatch:
       the pad, ``clock_rx`` with 2 fF on its output, the spine with this bit's
       ``delay_trim`` on its last tap and the input stage of another
       ``delay_trim`` (its pass gate and split inverter) on each of the other
       taps, ``delay_trim`` at code 40 of 80 (the middle, codes tied to the
       supply), ``clock_buf``, and on ``ckp`` and ``ckn`` that seed's slicers,
       the four ``clkdiv_rx`` latches that they clock and 3 fF of wire each.
       The run lasts 480 ps from the settled state with the rest of the path at
       zero, so stray edges leave the path first. The spacing is the last
       ``ckp`` rise of the run that a ``ckn`` rise follows, to that ``ckn``
       rise, less one UI. That ``ckp`` rise must come after 250 ps, when the
       path has passed one edge from the settled pad, or the bench fails. The
       shift of each seed's ``ckp`` and ``ckn`` rises from those of the copy
       without mismatch moves that seed's slicer clocks in the model.
   * - thresholds
     - Eight runs of one decision of every slicer, each input at its own level
       through 50 ohm with its 120 fF pad, the reference midway between the
       model's worst-case levels at the phase of its widest opening (where the
       references train) through 2 kohm with the 40 fF decoupling capacitor,
       and the clock from a bench inverter. Each run starts at the beginning of
       a reset phase, with the tail still high from an evaluation and the input
       and reference settled, and the clock rises one reset phase later. The
       sign of ``set`` less ``reset`` 110 ps after the clock edge halves each
       slicer's bracket, from 128 mV on either side of the reference to 1 mV.
       A latch that has not decided, or a threshold at an end of the bracket,
       fails the bench. The offset is the threshold less the reference.

Reference search
----------------

The search runs on the link model of the corner, taken from the block-run data
stored in ``tests/cases/corner_CORNER.json``. These are the blocks bench's
schematic runs without mismatch (see that folder's index for the command that
made them), so the eye is the schematic eye of the corner. For each seed the
bench replaces the reference tables by that seed's taps, moves the ``ckp`` and
``ckn`` delays of every trim code by its clock shifts, and trains the real
logic (every file of ``rtl/``) in Icarus through ``stolvo.training.train``
with that seed's two offsets on the ``ReceiverModel``.

Training of a seed ends when the second reference step hands over to the
divider reset, because no code moves after that, and 6.6 us after the reset
release at the latest. A seed that has not reached that point is run again for
8.5 us, and one whose training fails before it fails the bench. The trim and
reference codes in force at the hand-over are taken from the code trace of the
run.

Every seed is trained in one Icarus run, one cocotb test a seed
(``tests/cocotb/offset_samples.py``), which saves the start-up of a simulator
for each seed. cocotb ends each test's tasks and clocks, and the next seed's
corner data has every absolute time moved by the simulation time at which its
test starts. On three samples at tt the codes equal those of separate runs.
While only the reference codes change, the harness keeps the model's slicer
input for its batch of samples and compares it with the new thresholds, so
the link model runs again only at a new trim code.

The residual of each slicer is its reference level at the trained code plus
its offset, less its eye centre at the trained trim. As in the logic bench, the
eye centre is the middle of the range of thresholds over which the slicer is
clean for one joint period of the training patterns (PRBS9 data against the
PRBS7 neighbours). That range costs about 0.6 CPU seconds a slicer, so it is
found once for each trim code and slicer on the corner's eye, without the
seed's clock shifts. A clock shift of 2 ps moved that centre by 1.8 mV at most
at tt and ss, so every slicer within 5 mV of the largest residual, and every
slicer of a seed whose clock moved more than 2 ps, is measured again on its own
eye. The worst residual is therefore always taken on the slicer's own eye, and
the seed notes say which residuals were.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``worst_mv``
     - largest residual magnitude over both slicers and every seed
   * - ``samples``
     - seeds trained
   * - ``offset_largest_mv``, ``offset_sigma_mv``
     - largest offset magnitude and the spread of all 64 offsets
   * - ``tree_drop_max_uv``
     - largest drop through a selected tree
   * - ``spacing_worst_ps``
     - ``ckn`` rise less ``ckp`` rise less one UI from the spacing run, the
       seed's value of the largest magnitude, with its sign
   * - ``spacing_min_ps``, ``spacing_max_ps``, ``spacing_samples``
     - the lowest and highest spacing over the seeds, and the seeds behind them
   * - ``spacing_shared_worst_ps``
     - the part that ``clock_rx`` and the spine share among the bits: each
       seed's high time of ``ckb`` (the spine's tap of this bit) less that of
       the copy without mismatch, the value of the largest magnitude
   * - ``spacing_nominal_ps``
     - the spacing of the copy without mismatch
   * - ``cpu_s``, ``cpu_s_taps``, ``cpu_s_spacing``, ``cpu_s_thresholds``,
       ``cpu_s_training``
     - CPU seconds of the bench and of each part, the spacing part with its
       line and settling runs

A ``note:`` line for each seed gives both offsets, the taps at code 32, the
clock shifts, its spacing and shared part, the trained codes and both
residuals.

Results
-------

The offsets, taps, clock shifts and spacings come from the schematic, and the
trained codes and residuals from the logic on the link model of the corner.
Each corner is the offset bench of the clean-clone CI run of commit
``5616642`` (``build/signoff/stolvo/spec/offset/CORNER``), on the cells of the
third spacing attempt and the corner data made on them. The machine was
shared with other runs (load average 8.3 to 19.1 on 8 cores), which inflates
the CPU times. The row ``clock_rx`` alone is each seed's ``ckr`` high time less
that of the copy without mismatch in the settling run, where ``clock_rx``
drives only its 2 fF of wire. A sigma is the population standard deviation
over the 32 seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - worst residual (mV)
     - 11.30
     - 12.29
     - 11.93
     - 10.25
   * - largest offset, sigma of the offsets (mV)
     - 58.5, 21.7
     - 60.5, 22.5
     - 58.5, 20.3
     - 55.5, 19.7
   * - ladder without mismatch against the block run (mV)
     - 0.16
     - 1.39
     - 0.04
     - 0.08
   * - largest tree drop (uV)
     - 104
     - 782
     - 31
     - 50
   * - seeds with a slicer measured again on its own eye
     - 9
     - 8
     - 11
     - 15
   * - spacing, worst (ps)
     - +1.24
     - -1.42
     - +1.41
     - -1.74
   * - spacing, min and max (ps)
     - -0.70, +1.24
     - -1.42, +1.15
     - -0.83, +1.41
     - -1.74, -0.22
   * - spacing without mismatch (ps)
     - +0.30
     - -0.20
     - +0.16
     - -1.05
   * - shared part, worst (ps)
     - -0.31
     - -0.49
     - +0.40
     - -0.23
   * - clock_rx alone in the settling run, worst (ps)
     - +0.23
     - +0.39
     - +0.36
     - -0.16
   * - sigma of the spacing, of the shared part (ps)
     - 0.52, 0.13
     - 0.70, 0.23
     - 0.61, 0.19
     - 0.41, 0.11
   * - CPU: taps, spacing, thresholds, training (s)
     - 50, 347, 59, 158
     - 37, 306, 69, 159
     - 56, 314, 60, 161
     - 52, 383, 57, 158
   * - CPU of the bench (s)
     - 617
     - 573
     - 592
     - 652

The row ``slicer_offset`` is met at every corner. The spacing run takes its
edges within 480 ps of a preset that does not hold the bias of ``clock_rx``
(with ``uic``, ngspice does not set the device charges on ``bias``), so the
high time of ``ckr`` is still settling and the run reads the spacing long
against the lane. At ss this bench gives ``spacing_nominal_ps`` = +0.38, a
spacing of 62.88 ps (run ``build/signoff/offset_ss``, ``signoff sim
signoff/stolvo.toml offset --corner ss`` at commit ``f6b6455``, schematic),
where the lane's trim sweep (its own block run of the whole clock path) gives
60.53 ps at the trained code (datasheet). The row ``slicer_clock_spacing``
passes on these figures but is not shown, and stays open in
``signoff/pending``.

With the current-fed ladder (runs at commit ``7053543``) the offset was
missed at tt (26.3 mV) and ff (99.3 mV), because the ladder's ends cut the
clean runs of reference codes. The cause and the fix are in the failure note on
reference runs cut by the end of the ladder. Now the ladder reaches above every
eye, and a run cut at code 0 is centred on the longer run of the two slicers.
The residuals come from the reference step of 7.2 to 7.9 mV, from the 16-word
windows of the search, and from the difference between the two slicers' eye
heights where a run was cut.

The ff offsets were measured 120 mV lower in earlier runs (102 mV, the level of
the widest opening), where the pair runs at a higher overdrive, and their sigma
was 29 mV against 19.7 mV at the middle of the eye.

In the spacing run, on the cells of the first attempt the slicer clocks spread
from -2.84 to +3.45 ps at tt and from -4.96 to +4.45 ps at ss (runs
``off2_CORNER`` at commit ``3e86de2``), and each bit's own part, from
``delay_trim`` and ``clock_buf``, spread with a sigma of up to 2.40 ps. The
third attempt made ``delay_trim`` three times as wide and grew ``clock_rx`` and
the spine to match. The failure notes "High time of the forwarded clock spread
by mismatch in clock_rx" and "Slicer clock spacing spread by mismatch in
delay_trim" give the attempts and their figures. The shared part stays within
0.49 ps, inside the 0.6 ps that the slice can afford without a trim of its own.
The sizing of ``clock_rx`` is in the receive clock path notes, section Clock
receiver.

The shared part is taken at the spine's tap of this bit, ``ckb``, as the shift
of its high time from the copy without mismatch. ``ckp`` follows the rise of
``ckb`` and ``ckn`` its fall through the same ``delay_trim``, so a high time
moved at ``ckb`` moves the spacing by as much, and the devices of
``delay_trim`` and ``clock_buf`` add their own part on top. We checked this
once at tt with a hand-built second run from the bench's functions, in which
only ``clock_rx``, the spine and the trim input stages on it carried mismatch
(same seeds, cells of commit ``ef20458`` and the clock branch's spine,
schematic). There each seed's spacing moved from the nominal by at most
+0.85 ps, against a shared figure of at most +0.75 ps. The two agree within
0.14 ps per seed (0.06 ps rms), and a line fitted through them has a slope of
1.18, so the printed shared figure reads the shared part of the spacing about
a sixth low. The bench does not make that second run, which would cost as much
again as the spacing run.

Training sees the new clock shifts, which now carry the delay spread of the
whole path, and the worst residual stays between 6.1 and 12.2 mV. The row
``slicer_offset`` is met at every corner.

CPU time
--------

The spacing run now simulates 33 copies of the RX clock path, about 680
FinFETs each (446 of them in ``delay_trim``), over 256 time points, after the
line run (1.5 ns, about 10 s) and the settling run (33 copies of ``clock_rx``
over 3 ns). In the CI run of commit ``5616642`` the spacing part took 306 to
383 s and the bench 573 to 652 s, so the bench misses its 5 CPU-minutes by 273
to 352 s at every corner, against 33 to 37 s for the former spacing run. The edges are taken from the second pad
edge after the settled start, because the first ones still carry the zero
start of ``delay_trim``, the slicers and the latches (0.5 ps on the spacing at
tt), and a step of 2 ps is needed (5 ps moved the spacing by up to 0.7 ps at
no gain in CPU). Presetting every node of the path from one run without
mismatch would let the run start just before the edges it measures and cut the
spacing part by about half. That was not done.

The CPU rows of the table below come before three changes that leave every
printed figure other than CPU alone:

- the taps runs go straight to gmin stepping,
- the clean range repeats one PRBS9 period instead of running the register
  over the joint period of the patterns, which had taken 1.4 of its 2.2 s,
- training ends at the hand-over, and the harness compares the slicer input it
  already has with the thresholds of a new reference code.

We ran the bench at commit ``4c268ce``, before the changes, and at commit
``dc9cdff``, after them, side by side at each corner. Every seed note and every
figure other than CPU is the same in both runs of a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Taps (s)
     - Spacing (s)
     - Thresholds (s)
     - Training with residuals (s)
     - Bench (s)
   * - tt, before
     - 55.0
     - 32.4
     - 77.1
     - 177.8
     - 344.3
   * - tt, after
     - 45.2
     - 31.3
     - 59.4
     - 110.0
     - 247.7
   * - ss, before
     - 41.7
     - 29.7
     - 72.3
     - 190.4
     - 336.0
   * - ss, after
     - 33.1
     - 30.7
     - 70.3
     - 129.7
     - 265.7
   * - ss_cold, before
     - 66.4
     - 32.0
     - 73.1
     - 136.7
     - 310.2
   * - ss_cold, after
     - 59.9
     - 32.4
     - 69.7
     - 93.2
     - 257.3
   * - ff, before
     - 50.3
     - 29.0
     - 59.8
     - 117.2
     - 258.2
   * - ff, after
     - 44.0
     - 30.1
     - 62.5
     - 90.2
     - 228.6

The machine was shared with other runs at a load of 8 to 12 on its 8 cores,
which inflates every part by up to a third. The spacing and threshold runs,
unchanged, took 23.7 and 49.9 s in a run at tt at a lighter load, whose bench
total was 215 s. Even so, only ff is below the 4 minutes planned. The spacing
and threshold runs spend almost all of their time in device evaluation, and
each seed's training still costs 2.5 to 3.5 s in Icarus, cocotb and the link
model. At this load the three transistor runs take 135 to 160 s and the
training of the 32 seeds 80 to 110 s, which leaves no room for the residuals
within 240 s.

Open points
-----------

- The bench takes 505 to 601 CPU seconds a corner against 5 minutes, most of it
  in the spacing run (section CPU time).
- The slicer clocks miss one UI by up to 4.96 ps, from the mismatch of
  ``delay_trim``, and the shared part reaches 1.32 ps, most of it from the
  spine. Both are open design faults.
- The spacing is taken at trim code 40 only, and the seeds' clock shifts at
  that code move the slicer clocks of the model at every code.

- The taps carry each tree's leakage drop at one code. The drop changes with the
  code, and at ss the ladder without mismatch differs from the block run's DC
  sweep by up to 1.1 mV at code 0 and 0.5 mV in the middle codes.
- The offset is measured at one reference level, the middle of the eye, and
  applied at every code. The widest opening lies low in the ff eye (102 mV
  against a middle of 222 mV), so an earlier bench that measured there took
  the ff offsets 120 mV below the references that training chooses.
- The residual is taken at the trim of the second deskew, where the second
  reference sweep runs and lock holds the codes.
- The eye is that of the stored block runs. The ladder without mismatch agrees
  with their reference tables within the figures above, which is the check that
  they still match the circuits.
