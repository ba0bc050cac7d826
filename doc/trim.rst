Trim bench
==========

The ``trim`` bench holds the three rows of the clock delay trim: the trim is
monotonic at every corner, no step exceeds 3 ps at ss and ss_cold, and the
range from the first to the last code is at least 38 ps at ff. It runs
``python3 -m stolvo.trim`` as a command bench of ``signoff/stolvo.toml`` on the
schematic of ``delay_trim``, ``clock_buf``, ``clkdiv_rx`` and ``slicer``, and
prints ``trim.monotonic``, ``trim.max_step_ps`` and ``trim.range_ps``.

Deck
----

The real ``delay_trim`` drives ``clock_buf`` with 2 fF of wire on its input,
0.15 fF on its output and 3 fF on ``ckp`` and ``ckn``. ``ckp`` clocks slicer A
and ``ckn`` slicer B, and both clock ``clkdiv_rx``, whose reset is released
after two and a quarter periods. The slicers sample fixed levels. The
deserialisers and the logic are left out and stand as 2 fF of wire on every
divider output. The trim
input comes from a copy of the last two stages of ``clock_rx`` (a four-fin
inverter and the ten-fin over eight-fin output stage) on a bench supply.

The clock source is a behavioural square wave, a hyperbolic tangent of a sine,
rather than a PWL. A PWL clock puts four breakpoints in every period, each one
restarts the time step, and with a PWL clock through kit inverters a short run
of the same deck took 1.6 times as long. Period 6 stays high for a whole period
and period 7 low, and this marker numbers the edges on every node, as in the
block characterisation. The trim lines and the divider reset are
hyperbolic-tangent steps with a 5 ps time constant, each held through 2 kohm
(about a kit inverter). Every transient starts from ``uic`` with a maximum step
of 2.5 ps and keeps only the probed nodes and the trim lines that the sweep
measures.

Sweep
-----

The sweep starts at code 0 and switches one more line on for every code, as
the deskew loop does, up to code 80, all in one transient. Each code is held
for a whole number of half periods, long enough for one rising and one falling
edge to cross ``delay_trim`` after the change and before the next one. For
every code we take the first rising and the first falling edge that enter
``delay_trim`` at least 15 ps after the line crossed mid-supply and leave it at
least 8 ps before the next line does, the same choice as in the block
characterisation, so no edge is read while a step switches. The code takes
effect at the measured crossing of its line, which must lie within 5 ps of the
schedule.

The windows come from two short runs before the sweep, with the code held at 0
and at 80. Each reads the pair of edges that the sweep takes at code 0, two
periods after the marker, and stops four periods after the first of them. They
give the delay through ``delay_trim`` at both ends, and the
sweep assumes a straight line between them, which lies above the measured
delays because the steps grow towards the top codes. They also give the delay
from the source to the trim input, so every change falls 18 ps before the next
edge reaches the trim. Each window holds that lead, half a period, the trim
delay, the 8 ps guard and 5 ps of margin, rounded up to whole half periods. The
windows grow from 4 to 5 half periods at ss and ss_cold, from 3 to 5 at tt and
from 3 to 4 at ff.

The rising-edge delay runs from the trim input rising to ``ckp`` rising, and
the falling-edge delay from the trim input falling to ``ckn`` rising. These
are the sampling instants of the two slicers.

The divider toggles on every rising edge of ``ckp`` and loads both slicer
clocks differently in its two states. At a held code the ``ckn`` rise of one
state comes up to 0.21 ps earlier or later than the other, and the ``ckp``
rise up to 0.03 ps. The sweep takes edges in both states as the windows
alternate between odd and even half periods, and a step read across the two
states would carry that difference. The bench therefore reads the state of
``c4s`` just before each ``ckp`` rising edge and refers every delay to state 0,
with the offset of state 1 from the held runs, taken on a straight line
between code 0 and code 80.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``monotonic``
     - 1 when every step adds more than 0.1 ps to both delays, else 0
   * - ``max_step_ps``
     - largest step of either delay
   * - ``range_ps``
     - delay at code 80 less the delay at code 0, the smaller of the two edges
   * - ``max_step_rise_ps``, ``max_step_fall_ps``, ``min_step_ps``
     - largest step of each delay, smallest step of either
   * - ``delay_code0_rise_ps`` and the like
     - both delays at codes 0 and 80
   * - ``held_code0_error_ps``, ``held_code80_error_ps``
     - largest difference between the sweep and the held run at that code
   * - ``window_ps``, ``held_cpu_s``, ``cpu_s``
     - mean window, CPU time of the held runs and of the whole bench

A step must exceed 0.1 ps to count. Two edges of one divider state at one code
read within 0.01 ps of each other, and at ss the steps of a run with a 2.5 ps
maximum time step lie within 0.13 ps of a run with 1 ps. Below 0.1 ps a step
cannot be told from none, and a trim that keeps the edge where it was for one
code is not monotonic for the deskew loop either. The smallest step measured,
0.30 ps at ff, is three times the resolution.

The measurement functions are in ``stolvo.trim`` and are tested in
``tests/test_trim.py``.

Results
-------

All figures come from the schematic, in the runs
``signoff sim signoff/stolvo.toml trim --corner CORNER --out build/signoff/trim_CORNER``
(``make trim`` runs all four). None comes from the model.

.. list-table:: Trim bench, every code from 0 to 80
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - delay at code 0, rising and falling edge, ps
     - 98.38 and 98.88
     - 132.53 and 133.50
     - 121.05 and 121.78
     - 79.03 and 79.08
   * - delay at code 80, rising and falling edge, ps
     - 180.98 and 181.83
     - 243.43 and 245.61
     - 213.44 and 214.56
     - 147.45 and 148.29
   * - range, rising and falling edge, ps
     - 82.60 and 82.96
     - 110.91 and 112.11
     - 92.39 and 92.78
     - 68.42 and 69.21
   * - largest step, rising and falling edge, ps
     - 1.35 and 1.47
     - 1.84 and 1.78
     - 1.53 and 1.53
     - 1.41 and 1.29
   * - smallest step, rising and falling edge, ps
     - 0.58 and 0.57
     - 0.83 and 0.76
     - 0.65 and 0.65
     - 0.30 and 0.30
   * - ``monotonic``
     - 1
     - 1
     - 1
     - 1
   * - divider state 1 less state 0, rising and falling edge, ps
     - -0.02 and -0.13
     - +0.01 and -0.21
     - -0.02 and -0.18
     - -0.02 and -0.11
   * - sweep less held run at codes 0 and 80, largest, ps
     - 0.000 and 0.000
     - 0.001 and 0.004
     - 0.000 and 0.002
     - 0.000 and 0.001
   * - mean window, ps
     - 243.8
     - 283.6
     - 271.9
     - 223.4
   * - CPU time, held runs and whole bench, s
     - 51 and 302
     - 46 and 342
     - 51 and 323
     - 54 and 309

Every row holds. The largest step at the slow corners is 1.84 ps against 3 ps,
and the range at ff is 68.4 ps against 38 ps. The steps are uneven along the
code, because they sit on different node pairs. At ff they run from 0.30 to
1.41 ps, and the smallest ones sit on the first pairs of the chains (steps 1, 5
and 9 on the rising edge, 11, 2 and 6 on the falling edge). At ss the steps on odd pairs, which carry no keeper, are 0.2 to 0.5 ps
larger than those on even pairs.

The sweep and the held runs agree within 0.004 ps at both ends, so no measured
edge was disturbed by a change. The falling-edge delay exceeds the rising-edge
delay by 0.1 to 2.2 ps, most at ss at code 80. That difference moves ``ckn``
away from one UI after ``ckp`` by the same amount when the trim input is high
for exactly half a period. It depends on the edges at the trim input, and the
blocks bench measures the spacing through the whole forwarded-clock path.

The bench takes 302 to 342 CPU seconds a corner, against the 3 CPU-minutes
that the plan allows. These runs shared the 8 cores with 10 to 20 other
processes. Run again at ss with 5 or 6 processes on the 8 cores
(``build/signoff/trim_ss_quiet``), it took 310 CPU seconds, 54 of them in the
held runs, with the same figures. The sweep deck runs for 24.5 ns at ss and 19.6 ns at ff. A maximum
step of 5 ps would halve the time, but it moved the steps at ss by up to 0.7 ps
against a run with 1 ps.

The held runs stop at 1.85 ns, four periods after their first edge, and every
transient keeps only the vectors that the bench reads. Against the bench with
2.1 ns held runs that kept every vector, run side by side at tt
(``build/signoff/cpu2_trim_tt_pair_after`` at commit 13259c0 against
``build/exp/tree_before/build/signoff/cpu2_trim_tt_pair_before`` at commit
1a905af), the bench took 308 CPU seconds against 316, 49 of them in the held runs
against 54, and every delay agreed within 0.001 ps. The sweep sets the cost. Each
of its windows is the whole number of half periods in which one edge of each
polarity crosses the whole trim between the guards, 3 to 5 at tt, because no
code changes while a measured edge is in the trim.

Planted fault
-------------

``tests/faults/trim_load_control_grounded.patch`` ties the control port of the
chain-B load of every step to ``vss`` in place of ``t``, as a wrongly edited copy
of the line above would. Only the chain-A loads then switch. It is listed as a
``[[fault]]`` that must fail ``trim_range``, which holds at ff alone, so the fault
reruns the bench at one corner. Applied to a copy and run at ff (``signoff sim
signoff/stolvo.toml trim --corner ff``), the bench printed a range of 35.2 ps
against the 38 ps of the row and 68.4 ps without the fault, and ``monotonic = 0``
(the smallest step fell to 0.098 ps).

An earlier planted fault gave step 41 the control line of step 40. It failed
``trim_monotonic`` at ff (a step of -0.011 ps from code 41 to 42) and
``trim_step`` at ss (3.002 ps), but ``trim_monotonic`` holds at every corner, so
signoff reran the bench four times for it, about 21 CPU-minutes of the CI run.
