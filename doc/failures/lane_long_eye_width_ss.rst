Eye width at ss over two PRBS9 periods
======================================

What failed
-----------

``make lane-long`` compares 1024 bits, two whole PRBS9 periods, with both
neighbours switching at the model's worst aggressor phase. At ss slicer A's eye
is 0.507 UI wide over its 532 decisions, and 0.494 UI with every wire load
doubled, against the 0.55 UI of the eye width row (runs ``lane_long_ss`` and
``lane_long_ss_wire2x`` at commit 116e29e, schematic). The 144-bit lanes of the
clean-clone CI run of commit 5616642 and of ``make wire2x`` meet the row at
0.598 and 0.576 UI on the same cells. At ss_cold the long run gives 0.599 UI.

Cause
-----

The 144 compared bits hold PRBS9's longest runs but not the bit patterns that,
with the neighbours against them, close the eye most. The link model shows this
in every lane run. At ss its worst case over every pattern at the worst
aggressor phase, with no noise, is 0.486 UI wide for slicer A and 0.514 UI for
slicer B (CI run of commit 5616642), 0.465 UI for slicer A with doubled wire
loads, and 0.570 to 0.582 UI at ss_cold. On the same 1024 bits as the long runs
the model gives 0.548 UI for slicer A at ss. The short lanes therefore overstate
the width at ss, and the row rests on the patterns that the compared span
happens to hold.

Slicer A's reference trained one code above slicer B's at ss, and its worst-case
margin to ones (46.9 mV) is well below its margin to zeros (63.9 mV) in the
model. Its reference therefore sits nearer the lowest 1 than the highest 0,
where a slow rise crosses it late, which likely narrows its eye further. No run
has separated this from the effect of the patterns.

Fix
---

The levers named at the design review are the driver's pull-up, the
predriver's rising edge and the slicer's aperture, all of which set how late a
lone 1 after a run of zeros reaches slicer A's reference. Each attempt needs
the long runs at ss, because the 144-bit lane cannot show the miss.

The link model can rank the levers first, because its worst case over every
pattern shows the miss. Trial block runs at ss, each a blocks bench run on a
copy of the cells with one change, gave the least worst-case width over 16
neighbour offsets at the codes that the logic trained (model on block runs,
schematic, ``build/signoff/trial_*`` on copies of commits dd63e8f and a6acd3f,
none of them kept as such):

.. list-table::
   :header-rows: 1

   * - Cells at ss
     - Trained ref A, ref B
     - Slicer A, B (UI)
     - Estimate at 1e-15 (UI)
   * - cells of the CI run of commit 5616642
     - 24, 23
     - 0.481, 0.509
     - 0.3205
   * - follower pull-up of 400 fins in place of 320
     - 24, 24
     - 0.527, 0.527
     - 0.3435
   * - predriver's last up PMOS of 40 fins in place of 28
     - 24, 23
     - 0.521, 0.520
     - 0.3346
   * - both changes (attempt 1)
     - 25, 24
     - 0.536, 0.531
     - 0.3497
   * - attempt 1 and the slicer's clock inverter doubled (8 and 12 fins)
     - 25, 25
     - 0.536, 0.536
     - 0.3546
   * - attempt 1 with a 480-fin follower and 16 and 48-fin up stages
     - 26, 26
     - 0.545, 0.545
     - 0.3665
   * - attempt 1 and the predriver's down chain at 14 and 52 fins
     - 25, 24
     - 0.549, 0.544
     - 0.3657
   * - attempt 1 and a 400-fin pull-down (attempt 3 without the data delay)
     - 24, 23
     - 0.557, 0.552
     - 0.3750

With the follower and the predriver widened, slicer A's worst-case eye at its
trained reference opens at the left where a 0 after a 1 falls through the
reference and closes at the right where a 1 followed by a 0 does, 34 ps apart
in the 480-fin trial. The falling edge then sets the width, so the pull-down
and its predriver chain became the next levers. A faster clock edge in the
slicer moved slicer A by less than 0.001 UI, and at this point the trained
reference already gives the widest worst case of any code.

Attempt 1
~~~~~~~~~

A 400-fin follower and a 40-fin last up PMOS in the predriver, on the cells of
commit a6acd3f otherwise. The long runs at ss gave slicer A 0.597 UI and
slicer B 0.667 UI (eye heights 164.9 and 153.3 mV), meeting the row, but with
doubled wire loads slicer A gave 0.545 UI, still short of 0.55 UI, and slicer B
0.582 UI (runs ``ll_ss`` and ``ll_ss2x`` on a copy, schematic, 0 errors in
1024 bits each). The model on the same bits gave slicer A 0.633 and 0.573 UI.
The offset bench gave a worst slicer clock spacing of +1.42, +1.74, +1.63 and
-1.36 ps at tt, ss, ss_cold and ff (32 seeds, shared part at most 0.41 ps), so
the clock line, which shares the driver, still meets its row.

Attempt 2
~~~~~~~~~

Attempt 1 with the data held back at the TX by four inverters (failure note on
the energy per bit after the spacing fix), which moves the trained codes at
every corner (commit cfceda8). Its long run at ss with doubled wire loads
trained trim code 57 and references 22 and 22, and gave slicer A 0.586 UI and
slicer B 0.635 UI (eye heights 170.6 and 158.6 mV, 0 errors in 1024 bits; run
``ll_ss2x`` at that commit, schematic), where attempt 1 gave 0.545 UI. The
model on the same bits gave 0.632 and 0.623 UI. Its runs at ss and ss_cold were
stopped when the third attempt was started, so this attempt has the doubled
loads only.

Attempt 3
~~~~~~~~~

Attempt 2 with the pull-down widened to 400 fins as well (commit e9d82cb).
Its trial block run at ss with doubled wire loads gives slicer A 0.522 UI in
the model's worst case at the trained reference. The offset bench gave a worst
spacing of +1.50, +1.75, +1.66 and -1.38 ps at tt, ss, ss_cold and ff (32
seeds, shared part at most 0.41 ps), and with the stored corner data made on
these cells it gave a worst offset of 14.25 mV at ss_cold (failure note on the
energy per bit after the spacing fix). The long runs at commit e9d82cb (runs
``ll_ss``, ``ll_ss_cold`` and ``ll_ss2x``, schematic, 1024 bits each) are in the
datasheet (Long PRBS9 runs). At ss slicer A's eye is 0.630 UI wide and slicer
B's 0.674 UI, and with doubled wire loads 0.607 and 0.674 UI. At ss_cold they are 0.668 and
0.719 UI. Every run compared 1024 bits with no error.

We keep the third attempt. The row is met over two PRBS9 periods at ss, at
ss_cold and at ss with doubled wire loads. The pull-down adds about 0.02 UI to
slicer A's worst case over every pattern at ss in the trial block runs, which
is margin beyond the patterns of the long runs.
