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

Open. The levers named at the design review are the driver's pull-up, the
predriver's rising edge and the slicer's aperture, all of which set how late a
lone 1 after a run of zeros reaches slicer A's reference. No attempt has been
made in the circuits of the slice, and each will need the long runs at ss,
because the 144-bit lane cannot show the miss.

The link model can rank the levers first, because its worst case over every
pattern shows the miss. Trial block runs at ss, each a blocks bench run on a
copy of the cells with one change, gave the least worst-case width over 16
neighbour offsets at the codes that the logic trained (model on block runs,
schematic, ``build/signoff/trial_*`` on copies of commit dd63e8f, none of them
kept):

.. list-table::
   :header-rows: 1

   * - Cells at ss
     - Trained ref A, ref B
     - Slicer A, B (UI)
     - Estimate at 1e-15 (UI)
   * - present (CI run of commit 5616642)
     - 24, 23
     - 0.481, 0.509
     - 0.3205
   * - follower pull-up of 400 fins in place of 320
     - 24, 24
     - 0.527, 0.527
     - 0.3435
   * - predriver's last up stage of 40 fins in place of 28
     - 24, 23
     - 0.521, 0.520
     - 0.3346
   * - both changes
     - 25, 24
     - 0.536, 0.531
     - 0.3497

On the present block runs slicer A's least worst-case width is 0.509 UI at
reference code 23 against 0.481 UI at the trained 24, and it does not depend on
the trim code. The follower and the predriver each move slicer A's width by
about 0.04 UI, together by 0.055 UI, which still leaves the worst case below
0.55 UI. A run of 1024 bits holds fewer patterns than the worst case, so it may
meet the row with a worst case below 0.55 UI, as the 144-bit lanes do at ss,
but that margin would come from the patterns. The slicer's aperture and the
placement of the references are the next levers to rank. The data and clock
lines share the driver and predriver, so either change also moves the
forwarded clock and must be checked against the slicer clock spacing.
