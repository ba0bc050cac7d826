Trim sweep measuring edges that saw two codes
=============================================

What failed
-----------

A code sweep that held each code for two clock periods printed spacings of the
slicer clocks up to 75.8 ps and a step below zero, where runs at fixed codes
gave 62.8 ps and a growing delay.

Cause
-----

The path through delay_trim and clock_buf takes up to 245 ps at ss, two periods.
The edge taken for each code was launched late in its window and was still in
the line when the next code switched more steps in, so its rising and falling
edges saw different codes.

Fix
---

The sweep holds each code for three periods and takes the first rising and the
first falling input edge launched at least 10 ps after the control settles.
Both reach ``ckp`` and ``ckn`` before the next code. A jump from code 0 to 40 at
tt disturbs one pair of slicer clock edges (65.4 ps), and the next pair is
already at its settled spacing, so the trim itself settles within a period.
