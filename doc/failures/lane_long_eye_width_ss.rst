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
run yet, and each will need the long runs at ss, because the 144-bit lane cannot
show the miss.
