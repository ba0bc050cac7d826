Trim steps lost in the time step behind the spine
=================================================

What failed
-----------

The first run of the trim bench with ``clock_spine`` ahead of the trim gave
``monotonic`` = 0 at ff. Code 9 to 10 and code 11 to 12 read -0.07 and -0.12
ps on the falling edge, and the falling-edge steps of the low codes alternated
between about 0 and 1.4 ps. Before the spine the smallest step at ff was
0.30 ps. At ss the rows held (largest step 2.11 ps, range 110.5 ps).

Cause
-----

The bench ran with a maximum time step of 2.5 ps. The spine's tap buffer gives
the trim input edges of about 4 ps at ff, where a copy of the clock_rx output
stage with 2 fF had given slower ones, and the spine adds 44 FinFETs whose
edges fall at other instants in each period. The time steps then differed from
period to period, and so did the error they leave in the edge crossings. In the
held run at code 0 at ff, the falling-edge delay from the trim input to ``ckn``
read 75.41, 75.48, 75.50, 75.02 and 75.02 ps in five periods in a row. The same
deck with a maximum step of 1 ps read 72.83 and 72.80 ps in turn, the two
divider states, and with 0.5 ps 72.49 and 72.46 ps. With 1.5 ps it still
wandered by 0.1 ps.

Fix
---

The trim bench, and the trim_jump bench that uses its deck, now run with a
maximum time step of 1 ps. The held runs are within 0.4 ps of a run at
0.5 ps, and two edges of one divider state at one code read within 0.02 ps.
The runs were ``build/signoff/spine_trim_ff`` at commit 374b344 with the 2.5 ps
step and the held deck rerun by hand at 1, 1.5 and 0.5 ps.

The 1 ps step took 422 to 508 CPU s a corner (runs ``spine_trim_*``), against
the 3 CPU-minutes of the plan. With a maximum step of 2 ps the trim bench gave
the same verdicts at every corner, with the largest step within 0.1 ps of the
1 ps runs (1.44, 2.06, 1.55 and 1.18 ps at tt, ss, ss_cold and ff) and the
smallest step at ff 0.21 ps against 0.48 ps, in 262 to 282 CPU s (runs
``trim2p_*``, on a machine shared with other runs). The bench now runs at 2 ps.
The smaller margin of the smallest step at ff is the price of that CPU.
