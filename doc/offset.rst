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
``delvtrand``, drawn from a normal distribution with a sigma of
``vt_sigma_fin / sqrt(nfin)``. ``vt_sigma_fin`` is read from the corner's
parameters (``SIGNOFF_VT_SIGMA_FIN``, 25 mV at every corner of the
specification), never typed into the bench. A positive ``delvtrand`` makes an
ASAP7 device stronger on both flavours: on one fin of ``nmos_slvt`` and
``pmos_slvt``, 50 mV of ``delvtrand`` gave the drain current of 50 mV more
gate drive. The draws are symmetric, so the sign does not change the samples'
statistics.

The seeds are 1 to 32 at every corner. Each seed draws from its own stream
for each of the four mismatched instances (slicer A, slicer B, clock buffer,
ladder), in the order of the devices in the netlist, so a device added to one
block leaves the draws of the others alone. The bench writes a copy of each
subcircuit per seed and instance with the shifts on its device lines
(``mismatch_cells.sp`` in the run folder) and prints the seeds and the sigma.

Transistor runs
---------------

All three runs use the corner's header and netlist and one thread each.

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
   * - spacing
     - One transient of every seed's clock buffer and one without mismatch,
       each driven from the same 8 GHz source through two bench inverters and
       loaded by its seed's slicers and by the four ``clkdiv_rx`` latches that
       ``ckp`` and ``ckn`` clock. The run starts from the clock path's state
       with its input low, because the operating point of this deck needs gmin
       stepping. The shift of each seed's ``ckp`` and ``ckn`` rising edges from
       those of the nominal buffer, in the second period, moves that seed's
       slicer clocks in the model.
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

Training of a seed ends when the reference step hands over to the second
deskew, because the references do not move after that, and 3.6 us after the
reset release at the latest. A seed that has not reached that point is run
again for 5.5 us, and one whose training fails before it fails the bench. The
trim and reference codes in force at the hand-over are taken from the code
trace of the run.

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
   * - ``spacing_min_ps``, ``spacing_max_ps``
     - ``ckn`` less ``ckp`` less one UI at each seed's trained trim: the block
       run's spacing at that code plus the seed's clock shifts
   * - ``cpu_s``, ``cpu_s_taps``, ``cpu_s_spacing``, ``cpu_s_thresholds``,
       ``cpu_s_training``
     - CPU seconds of the bench and of each part

A ``note:`` line for each seed gives both offsets, the taps at code 32, the
clock shifts, the trained codes and both residuals.

Results
-------

The offsets, taps and clock shifts come from the schematic, and the trained
codes and residuals from the logic on the link model of the corner. Each
corner is one run of ``signoff sim signoff/stolvo.toml offset --corner
CORNER`` at commit ``fbf98fc`` (divider ladder, matched clock buffer, centring
of cut runs), on one core of a machine shared with other runs, which inflates
the CPU times.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - worst residual offset (mV), ``worst_mv``
     - 9.9
     - 10.8
     - 12.5
     - 9.9
   * - slicer and seed of the worst
     - B, 20
     - A, 1
     - A, 30
     - B, 14
   * - samples
     - 32
     - 32
     - 32
     - 32
   * - offset sigma (mV)
     - 21.7
     - 22.5
     - 20.3
     - 19.6
   * - largest offset (mV)
     - 58.5
     - 60.5
     - 58.5
     - 55.5
   * - reference of the threshold runs (mV)
     - 174.6
     - 174.1
     - 160.7
     - 221.6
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
   * - slicer clock spacing, min and max (ps)
     - -0.12, 1.18
     - -1.07, 0.92
     - -0.42, 1.38
     - -0.12, 0.97
   * - seeds with a slicer measured again on its own eye
     - 13
     - 19
     - 7
     - 7
   * - CPU: taps, spacing, thresholds, training with residuals (s)
     - 47, 28, 63, 151
     - 35, 26, 63, 185
     - 50, 29, 67, 142
     - 54, 29, 65, 128
   * - CPU of the bench (s)
     - 290
     - 311
     - 290
     - 278

The row ``slicer_offset`` is met at every corner. With the current-fed ladder
(runs at commit ``7053543``) it was missed at tt (26.3 mV) and ff (99.3 mV),
because the ladder's ends cut the clean runs of reference codes. The cause and
the fix are in the failure note on reference runs cut by the end of the ladder.
Now the ladder reaches above every eye, and a run cut at code 0 is centred on
the longer run of the two slicers. The residuals come from the reference step
of 7.2 to 7.9 mV, from the 16-word windows of the search, and from the
difference between the two slicers' eye heights where a run was cut.

The ff offsets were measured 120 mV lower in earlier runs (102 mV, the level of
the widest opening), where the pair runs at a higher overdrive, and their sigma
was 29 mV against 19.6 mV at the middle of the eye.

The spacing of the slicer clocks is the block run's spacing at each trained
trim plus the seed's clock shifts. Mismatch moves it by -0.67 to +0.67 ps at
tt and by -0.98 to +0.98 ps at ss, and without mismatch it lies between -1.20
and +1.14 ps over the trim codes at every corner, so every seed keeps its
slicer clocks within 1.4 ps of one UI.

CPU time
--------

The CPU rows of the results table come before three changes that leave every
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

- The taps carry each tree's leakage drop at one code. The drop changes with the
  code, and at ss the ladder without mismatch differs from the block run's DC
  sweep by up to 1.1 mV at code 0 and 0.5 mV in the middle codes.
- The offset is measured at one reference level, the middle of the eye, and
  applied at every code. The widest opening lies low in the ff eye (102 mV
  against a middle of 222 mV), so an earlier bench that measured there took
  the ff offsets 120 mV below the references that training chooses.
- The residual is taken at the trim of the reference step. The second deskew
  moves the trim by a few codes and leaves the references alone.
- The eye is that of the stored block runs. The ladder without mismatch agrees
  with their reference tables within the figures above, which is the check that
  they still match the circuits.
