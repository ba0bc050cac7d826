rxclock skew read one period late behind the spine
==================================================

What failed
-----------

The first run of the rxclock testbench with ``clock_spine`` ahead of the trim
(``build/signoff/spine_rxclock_tt``, tt, commit 374b344) printed ``skew_ps`` =
126.4 for ``ckn`` falling after ``ckp`` rising at code 40, where the deck
without the spine had printed 1.0 ps.

Cause
-----

The deck took the tenth rise of ``ckp`` and the tenth fall of ``ckn`` from the
start of the run and subtracted them. The spine puts about 29 ps more in front
of the trim, which moves which edge of each clock comes first after power-up,
so the tenth fall of ``ckn`` came one period after the tenth rise of ``ckp``.
The skew was 1.4 ps plus one period.

Fix
---

The deck now takes the first fall of ``ckn`` from 30 ps before the chosen rise
of ``ckp``, as it already did for their crossing. The fixed deck was not rerun.
