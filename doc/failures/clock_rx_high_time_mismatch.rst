High time of the forwarded clock spread by mismatch in clock_rx
===============================================================

What failed
-----------

The spacing of the two slicer clocks follows the high time of the clock that
``clock_rx`` and the spine hand to all 17 bits of the slice. With two-fin lvt
devices in the biased inverter and the first restoring stage, and the stated
mismatch on ``clock_rx`` and the spine, the high time of this bit's spine tap
spread with a sigma of 1.57 ps at tt and 2.81 ps at ss_cold, from -5.55 to
+7.04 ps at ss_cold. These are hand-built runs of 33 copies of ``clock_rx`` and
the spine from the offset bench's functions, driven by the replayed clock line,
before the fix of the settling of ``clock_rx`` in that bench (schematic). The
shared part may spread by about 0.6 ps at most, because no bit may trim it.

Cause
-----

The pad swings 0.37 V at tt and 0.26 V at ss_cold with edges shaped by the line,
so ``bias`` crosses the switching point at only about 13 mV/ps at tt. A
threshold shift in the biased inverter or in the stage after it moves that
stage's switching point, and the rising and falling edges cross it one earlier
and one later. Two fins give a threshold sigma of 17.7 mV.

Fix
---

The biased inverter and the first restoring stage are now 128-fin slvt, the
second 96-fin, with a 200 fF coupling capacitor and 3 kohm of feedback. The
spread falls with the root of the fin count and with the overdrive, and width
costs little in a block counted at one sixteenth. In the same hand-built runs,
24-fin and 64-fin first stages gave a sigma of 0.24 and 0.12 ps at tt. In the
settling runs of the offset testbench, where each seed's ``clock_rx`` drives
2 fF, 64-fin first stages moved the high time by up to 0.70 ps at ss_cold
(sigma 0.27 ps, a run of that size that was not committed) and the committed
128-fin stages by 0.23 to 0.56 ps at worst over the four corners (sigma
0.22 ps at ss_cold, runs ``v6_CORNER``). With the spine, the shared part still
reaches 0.68 to 1.32 ps, most of it from the spine, as the offset testbench's
results show.

Attempt 2
---------

After the first fix the spacing still missed 2 ps at every corner, by up to
4.96 ps at ss (runs ``v6_CORNER``). Two causes remained. The spine's first
stages were small (9 over 7 and 22 over 16 fins) behind the 24 over 48 fins of
the ``clock_rx`` output, and the smallest devices set most of the shared
spread. Each bit's own part, from ``delay_trim`` and ``clock_buf``, spread with
a sigma of 1.25 to 2.40 ps, from six-fin chain stages, two-fin keepers on every
second node pair, two-fin load switches and a three-fin output buffer.

We changed the following, all slvt:

- the spine's first stage to 36 over 27 fins, four times its former width,
  with a taper of two to two and a half through 84 over 64, 200 over 150 and
  420 over 320 fins to a trunk driver of 840 over 640 fins, twice the former,
  and each tap inverter to 30 over 24 fins. The spine keeps five inverters and
  the tap inverter, so every tap keeps its polarity.
- the ``clock_rx`` output stage to 48 over 96 fins, twice the former, for the
  63 fins of the spine's first stage.
- the ``delay_trim`` chains to 12 fins a device, with each load twice the
  former (a four-fin switch into a 20-fin gate capacitor) so that the steps
  keep their size, a four-fin keeper pair on every node pair in place of
  every second one, a six-fin output buffer and dummy and a 12-fin second
  buffer. The pass gate and split inverter at the input keep their four and
  six fins, so every spine tap keeps its load.

With these cells the offset testbench gives the figures below (runs
``a2_CORNER``, commit ``781fcfc``, schematic, 32 seeds). The sigma of the
per-bit part is that of each seed's spacing less its shared part.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - spacing, worst (ps), first and second attempt
     - +3.45 and +2.00
     - -4.96 and +2.66
     - +3.94 and +2.67
     - +2.74 and +1.47
   * - shared part, worst (ps), first and second attempt
     - +0.75 and -0.48
     - +1.32 and +0.67
     - +1.07 and +0.65
     - +0.68 and +0.26
   * - sigma of the per-bit part (ps), first and second attempt
     - 1.59 and 0.92
     - 2.40 and 1.31
     - 2.00 and 1.11
     - 1.25 and 0.71

The per-bit spread fell by a factor of about 1.8 and the shared part by half
at ss. The spacing now meets 2 ps at ff and, by 0.001 ps, at tt, but still
misses it at ss and ss_cold. The shared part still exceeds 0.6 ps at ss and
ss_cold, where ``clock_rx`` alone moves the high time by up to 0.50 and
0.54 ps. That share did not move with the wider output stage, so it likely
comes from the biased inverter and the first restoring stage, whose 128 fins
already gave less than the root of two over 64. No run took it device by
device. The spacing without mismatch lies 0.28 to 0.52 ps above one UI and
adds to the positive extremes. This attempt therefore leaves the fault open.
If the per-bit sigma falls with the root of the fin count, as it did here,
bringing it below about 0.8 ps at ss would need about three times the present
width in ``delay_trim``, with its input stage and the spine's taps grown to
match.

The trim rows still hold (trim bench runs ``a2_trim_ss``, ``a2_trim_ss_cold``
and ``a2_trim_ff``). In a hand-built deck at tt (``build/hand/a2_deck_tt``,
schematic), each spine driven by its own ``clock_rx`` output stage, the
spine's delay fell from 28.4 to 24.2 ps, its energy rose from
5.1 to 8.4 fJ per bit at one sixteenth, and ``delay_trim`` at code 40 took
65.2 fJ per bit against 31.0 fJ before. The changes add about 0.037 pJ per bit
to the lane, which took 0.11 pJ per bit at tt before them, against 0.5 pJ per
bit required. The lane bench was not run with them.

These cells were not kept at the time. With them the blocks bench failed at ss and ss_cold
before any figure (``make cases`` runs ``build/cases/ss`` and
``build/cases/ss_cold``): its trim sweep found no clock edge that crossed the
trim inside the window of one code, ``no edge crosses the trim between 4.6598e-09
and 4.9493e-09 s`` at ss. The window is sized from the longest trim delay of the
clock front run, and the wider chains behind the unchanged input stage lengthen
that delay. The bench passed at tt and ff. The cause was not traced further, so
the slice keeps the cells of the first attempt, and the spacing row stays open
with their figures.

The failure of the blocks bench was its trim sweep's, not the cells'. Each code's
window began every other time on a falling edge of the trim input, and that
edge came too early behind the longer trim (failure note on the blocks trim
sweep). With whole clock periods for every code the bench sweeps the wider
cells at every corner.

Attempt 3
---------

The second attempt showed that the per-bit sigma falls with the root of the fin
count, so the third makes ``delay_trim`` three times as wide again and grows
what drives it to match. All devices are slvt.

- ``delay_trim``: 36-fin chain devices, a 12-fin keeper pair on every node pair,
  loads of a 12-fin switch into a 60-fin gate capacitor (three times the
  second attempt's, so the steps keep their size), a 12-fin pass gate and an
  18-fin split inverter at the input, and an output buffer of 18 and then 36
  fins.
- The spine: a 72 over 54-fin first stage, a taper of two to two and a half
  through 168 over 128, 400 over 300 and 840 over 640 fins to a 1680 over
  1280-fin trunk driver, and 90 over 72-fin tap inverters, each about three
  times the input stage of one trim.
- ``clock_rx``: the biased inverter and first restoring stage at 256 fins, the
  second at 192, the coupling capacitor at 400 fF and the feedback at 1.5 kohm,
  so that bias settles as before. The output stage has a 192-fin NMOS for the
  126 fins of the spine's first stage.

The ratio of the ``clock_rx`` output stage sets the spacing without mismatch,
so it was chosen last. With a PMOS of 96 fins, half the NMOS, the spacing
without mismatch lay 0.66 ps above one UI at ss, and with 72 fins 0.72 ps
below it, where the worst seed reached -2.003 ps at ss and -1.30 ps at
ss_cold (offset bench runs ``a3_ss`` and ``a3_ss_cold``, commit 7ccae20 of the
attempt's branch, schematic, 32 seeds). The slice keeps 80 fins.

.. list-table:: Offset bench with the third attempt's cells (runs ``b3_off_CORNER``, the cells of commit 116e29e, schematic, 32 seeds)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - spacing, worst (ps)
     - +1.24
     - -1.42
     - +1.41
     - -1.74
   * - spacing, lowest and highest (ps)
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
   * - sigma of the per-bit part (ps)
     - 0.55
     - 0.73
     - 0.63
     - 0.42
   * - worst slicer offset after reference training (mV)
     - 10.49
     - 9.62
     - 10.44
     - 10.69

In the offset bench's spacing run the slicer clocks then stayed one UI apart
within 2 ps at every corner, and the shared part within 0.6 ps. The per-bit
sigma fell from 1.31 to 0.73 ps at ss, close to the root of three. At ff the
spacing without mismatch sat 1.05 ps below one UI, 0.26 ps from the row. That
run reads the spacing long against the lane (offset notes, Results). In the
table the sigma is the population standard deviation of each seed's spacing
less its shared part.

With these cells the trim bench still holds its rows, and the blocks bench at
ss trained and gave 0.3205 UI at 1e-15 (run ``b3_blocks_ss``). The
offset bench took 630 to 687 CPU s a corner, of which the spacing run took 321
to 392 s. The figures of the lane at every corner are those of the sign-off
runs on these cells in the datasheet.

The width costs energy. In the clean-clone CI run of commit 5616642 (schematic)
the lane took 0.3167 pJ per bit at tt, against 0.1134 on the cells of the
first attempt (CI run of commit 72642fc). The RX supply rose from 0.0548 to
0.2425 pJ per bit and the RX clock supply from 0.0076 to 0.0233. Most of the
rise is ``delay_trim``, whose chain stages and step loads switch every cycle and
are three to six times as wide, and whose trained code at tt rose from 52 to
59, so more loads are connected. In the receive clock decks ``delay_trim`` took
0.188 pJ per bit at code 40, against 0.031 before. The energy row (at most
0.5 pJ per bit at tt) holds. The stretch figure of 0.3 pJ per bit, which gates
nothing, is now missed by 0.017 pJ per bit and is listed in ``signoff/pending``.

The step of a trim is a load over the drive of its chain, so every load grows
with the chain, and a chain widened for mismatch costs energy in proportion. A
per-bit corrector of the spacing, trained in its own step, would let the chains
stay narrow. It was not built in this attempt.

The stretch figure was met again without narrowing the chains. The TX data
now passes four small inverters after the mux, so training reaches a lower trim
code at tt, and the clean-clone CI run of commit 78810fe gave 0.247 pJ per bit
at tt (failure note on the energy per bit after the spacing fix).
