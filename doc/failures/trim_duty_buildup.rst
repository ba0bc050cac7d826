Duty error building up along a single-ended trim line
======================================================

What failed
-----------

A single-ended delay_trim of 14 loaded slvt stages, each step a one-fin NMOS
switch into a four-fin NMOS gate capacitor on two neighbouring nodes, let the
duty cycle of its output drift with the code. Driven by a clock whose high time
was 62.5 ps, its output stayed high for 63.2 ps at code 0 and 64.7 ps at code 80
at ss, and ``ckn`` rose 66.3 ps and 68.1 ps after ``ckp`` against one UI of
62.5 ps. At ss with doubled wire loads the high time grew along the line until
``clock_buf`` swallowed pulses from code 74 on, and at code 80 the trimmed
clock stopped.

Cause
-----

The switch passes a low better than a high, and the rising and falling edges of
a stage see different drive and input slopes. Loading a rising and a falling
node with each step cancels this only to first order. A single-ended line has
nothing that pulls its duty cycle back, so the rest adds up stage by stage, and
once the edges are slow against half a period the longer half settles further
and grows again.

Fix
---

delay_trim now runs two chains in anti-phase. Each step loads the same node of
both chains with equal cells, and every second node pair is held in anti-phase
by two-fin cross-coupled inverters, so each pair switches at its crossing. The
output high time now stays within 0.6 ps of its input over every code at ss.
With doubled wire loads at ss it stays within 1.5 ps from code 48 to 80, and
no pulse is lost.
