Slicer clocks more than one UI apart through clock_buf
======================================================

What failed
-----------

With a trimmed clock whose high time was 61.9 ps, ``ckn`` rose 65.0 ps after
``ckp`` at ss and 64.1 ps at ff. clock_buf alone added 3.1 ps at ss and 1.3 ps
at ff to the spacing of the two slicer clocks, which must be one UI within 2 ps.

Cause
-----

``ckn`` rises after the input falls, through the rising edge of ``split`` and
an inverter. ``ckp`` rises after the input rises, through the falling edge of
``split`` and a pass gate. With four fins on both devices of ``split``, its
PMOS pull-up is the slowest step of either branch, most of all at ss.

Fix
---

The PMOS of ``split`` now has five fins against four in the NMOS. clock_buf
now adds 0.6 ps at ss, 0.3 ps at ss_cold, 0.2 ps at tt and 0.0 ps at ff to the
spacing. Six fins overshot to -1.1 ps at ss.

Mismatch later required every path device in slvt at three times the width
(see the note on slicer clock spacing spread by mismatch). The same balance is
now 15 fins in the PMOS of ``split`` against 12 in the NMOS.
