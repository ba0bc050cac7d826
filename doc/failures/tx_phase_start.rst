Operating point of the txchain bench
====================================

What failed
-----------

The first txchain bench found no transient operating point at tt ("timestep
too small" at the initial time point) and printed no figures. Once that was
fixed, the same failure came back at ff, where gmin stepping and source
stepping both failed and every node of the bench, its own inverters included,
was left at nan.

Cause
-----

At tt all four phase sources started low at time zero, so ``ck4`` and
``ck4b`` were both low at the operating point and both pass gates of the
clkdiv_tx loop conducted against the keepers. At ff and 0 C the bench failed
to converge even with the phases right. The phase inverters alone failed at
ff and 0 C but solved at 25 C, so we take it to be a convergence limit of the
fast, cold models on chains of high-gain inverters. We did not trace it
further.

Fix
---

Each phase source now starts at the level its phase has at time zero, with
``ck4_90`` and ``ck4_180`` high. The deck also sets ``rshunt`` to 1 Gohm,
which puts under a nanoamp on each node and lets dynamic gmin stepping
complete at ff. The control script now stops a run whose transient did not
finish, so a failed operating point prints ``order_ok = 0`` and no slack
figures instead of running its checks on empty vectors.
