Clock front run at code 80 with doubled wire loads
==================================================

What failed
-----------

At ss with every wire load doubled the clock front run could not number the edges
at ``ckt``. The rising marker interval came out as 3.06 periods instead of 2, so
one pulse after the marker was lost, and the blocks and lane benches gave no
figure there. A gentler marker, one period stretched to 1.5 periods, lost a pulse
the same way.

Cause
-----

After the marker's long low, ``clock_rx`` delays the next rise by about 5 ps, so
the first pulse at ``ckr`` is 57.6 ps high against 63.5 ps in steady clocking. At
code 80 the trim chain with doubled loads narrows every pulse by about 7 ps, and
the shorter pulse died inside it. The steady clock passed. The trained lane never
sees such a pulse, but the trim has little pulse-width margin at its longest code
in that corner.

Fix
---

The clock front run lets the marker pass at code 0, where the chain is short, and
then raises the code to 80 one group of eight codes a period. Each group moves the
edges by about 15 ps, well inside the quarter period that the numbering allows,
and the longest trim delay is read six periods after the last group. The blocks
bench at ss with doubled loads then gave an estimate of 0.308 UI at trim 43
(``signoff sim`` of the blocks bench at ss on 2026-12-20).
