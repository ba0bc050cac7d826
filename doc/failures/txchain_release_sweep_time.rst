Release sweep of the txchain bench past the time-out
====================================================

What failed
-----------

The first version of the release sweep in ``benches/txchain.sp`` did not finish.
In ``signoff sim signoff/stolvo.toml txchain --corner ss`` and ``--corner ff``,
run side by side, signoff stopped ngspice after 30 minutes, the time-out of a
deck bench, after five or six of the eight release runs had finished. Each run
had used about 1,700 CPU seconds and printed no figures. Every release that had
finished had started the divider the same way.

Cause
-----

Each release run simulated 2.1 ns after its release with the time step capped
at 2 ps and then looked for crossings point by point on six nets, as the main
runs do. In a trimmed copy of the deck at ss, one release run took 50 to 60 s
of transient and 16 to 31 s of crossing scan, the scan of the second run taking
longer than that of the first. The main runs alone take about 14 minutes, so the
eight release runs, at about 2.5 minutes each, took the deck past 30 minutes.

Fix
---

The release runs cap the time step at 5 ps, which cut the transient to about
35 s and moved no figure by more than 0.6 ps against a 1 ps cap at ss. They
scan their waves in strides of 5 ps and point by point only inside a stride
whose ends lie on opposite sides of half supply, which cut the scan to about
6 s. The deck now takes about 21 minutes and 1,150 to 1,230 CPU seconds at each
corner. The main runs keep their 1 ps cap and their point-by-point scan, so
their checks and figures are unchanged.
