Trim sweep edge lost to a sub-picosecond phase shift
====================================================

What failed
-----------

The first trim sweep at ff stopped with no clean edge at code 41. Each code
change fell exactly 15 ps before a ``ckr`` edge, at the phase that the clock front
run had found, and the edge choice took only edges entering ``delay_trim`` at least
15 ps after the change. In the sweep the ``ckr`` edge came 0.09 ps earlier than in
the front run, so it was refused, and the next rising edge, a period later, left
``delay_trim`` after the following change.

Cause
-----

The change lead equalled the guard of the edge choice, so any shift of ``ckr``
between the two runs, however small, lost the aligned edge. The clock front run
has no slicers or divider on ``ckp`` and ``ckn``, and its trim lines sit at code 80.
The trim lines also crossed their midpoint about 3 ps before their schedule at ff,
where the kit inverter is faster than the 8 ps allowed for it.

Fix
---

Each change now falls 19 ps before its ``ckr`` edge while the guard stays at 15 ps,
and the window per code allows 5 ps for a trim line off its schedule. With the
first ``delay_trim`` the window then stayed at seven half periods at ss and five at
ff, as before.
