Trim bench
==========

The ``trim`` bench holds the three rows of the clock delay trim: the trim is
monotonic at every corner, no step exceeds 3 ps at ss and ss_cold, and the
range from the first to the last code is at least 38 ps at ff. It runs
``python3 -m stolvo.trim`` as a command bench of ``signoff/stolvo.toml`` on the
schematic of ``clock_spine``, ``delay_trim``, ``clock_buf``, ``clkdiv_rx`` and
``slicer``, and
prints ``trim.monotonic``, ``trim.max_step_ps`` and ``trim.range_ps``.

Deck
----

The real ``delay_trim`` drives ``clock_buf`` with 2 fF of wire on its input,
0.15 fF on its output and 3 fF on ``ckp`` and ``ckn``. ``ckp`` clocks slicer A
and ``ckn`` slicer B, and both clock ``clkdiv_rx``, whose reset is released
after two and a quarter periods. The slicers sample fixed levels. The
deserialisers and the logic are left out and stand as 2 fF of wire on every
divider output. The trim
input is the far tap of ``clock_spine``, as in the RX top, with the pass gate
and split inverter of another bit's trim on each of the 16 near taps. The spine
is on its own supply and is driven by a copy of the last two stages of
``clock_rx`` on a bench supply, with 2 fF of wire on ``ckr``. The bench reads
the four devices of that copy from the ``clock_rx`` netlist, so they keep its
sizes. ``clock_rx`` itself is left
out, because its coupled input needs a line and a settled self-bias; the
spine's tap buffer sets the edges at the trim input. All delays run from the
trim input, the far tap ``ckb``.

The clock source is a behavioural square wave, a hyperbolic tangent of a sine,
rather than a PWL. A PWL clock puts four breakpoints in every period, each one
restarts the time step, and with a PWL clock through kit inverters a short run
of the same deck took 1.6 times as long. Period 4 stays high for a whole period
and period 5 low, and this marker numbers the edges on every node, as in the
block characterisation. The trim lines and the divider reset are
hyperbolic-tangent steps with a 5 ps time constant, each held through 2 kohm
(about a kit inverter). Every transient starts from ``uic`` with a maximum step
of 1 ps and keeps only the probed nodes and the trim lines that the sweep
measures. With 2.5 ps, the sharp edges behind the spine made single edges
wander by up to 0.5 ps at ff (see the failure note on the time step behind the
spine).

Sweep
-----

The sweep starts at code 0 and switches one more line on for every code, as
the deskew loop does, up to code 80, all in one transient. Every code takes
one rising edge and the falling edge half a period later, so the sweep moves
on by one code a period. The delay through ``delay_trim`` is 64 to 217 ps,
1.0 to 3.5 half periods, so more than one edge is in the chain
when a line switches. A line may switch while the edges
are elsewhere, because a step only loads its own nodes of the two chains.

Step k loads node pair 1 + (k mod 12), one node of each polarity in chain A
and chain B. The bench reads this map from the ``delay_trim`` netlist, from
the loads of ``delay_trim_step`` whose control is the step's own line, and
probes those 24 nodes (``xtrim.a1`` to ``xtrim.b12``). A load tied off in the
netlist drops out of its step. The crossings of each node are numbered as
the trim input edges that caused them, by the same marker as every other node,
so a node of either polarity is read correctly.

For every code we take the first rising and the first falling edge that:

- enter ``delay_trim`` at least 15 ps after the sweep starts,
- cross the nodes of every step already on at least 15 ps after its line
  crossed mid-supply,
- cross the nodes of every step still off at least 8 ps before its line does.

The guards are those of the block characterisation, applied at the nodes of
the step in place of the trim input and output, so no edge is read while one
of its loads switches. A code takes effect at the measured crossing of its
line, which must lie within 5 ps of the schedule.

The schedule comes from two short runs before the sweep, with the code held at
0 and at 80. Each reads the pair of edges that the sweep takes at code 0, two
periods after the marker, and stops four periods after the first of them. They
give the delay from the source to the trim input, so the sweep starts 18 ps
before its first edge reaches the trim, and the delay from the trim input to
every loaded node at both ends. The sweep takes a straight line between the
two ends for each node. Line k then crosses mid-supply in the middle of the
interval that the guards leave between the falling edge of code k and the
rising edge of code k + 1 at its nodes, and at least 8 ps must remain on either
side. In the runs below the line crossed 23 to 32 ps after the one edge and 26
to 35 ps before the other at ss, 25 to 32 ps and 28 to 35 ps at ff. The run stops half a period after the last
falling edge reaches ``ckn``.

The first edge after a change reads a little differently from a held code, in
two ways. Both were found at ss against held runs at single codes, made with
the bench's own held deck (codes 35, 47, 60, 62, 71, 74, 76 and 78).

- The store of the new load charges only from the moment its line switches.
  The first edge that pulls its high node low finds less charge than at a held
  code and comes early, by up to 0.21 ps at ss where the step sits on pairs 9
  to 12 (0.213 ps at code 47). In a trial with the line 8 ps after the guard
  of the old code, 41 ps before the new edge (``build/signoff/trimsweep_try2_ss``),
  it was 0.09 ps.
- At the high codes, the first edge after a change gains up to 0.35 ps over
  pairs 3 to 12 when the step sits on pair 2. It follows an edge of the old
  code, which left those nodes one step earlier than an edge of the new code
  would have, and only the first edge carries it. The line in the middle of the
  interval offsets part of it with the first effect, and the sweep read code 74
  0.11 ps late on the rising edge, against 0.27 ps in the trial with the early
  line.

The sweep with one code per window took the first edge after a change as well,
rising or falling in turn, and carries the second effect too. At code 74 its
falling edge read 0.195 ps late against the held run, and at code 62 0.143 ps.
An unused edge after every change would remove both, at 3 half periods a code.

The rising-edge delay runs from the trim input rising to ``ckp`` rising, and
the falling-edge delay from the trim input falling to ``ckn`` rising. These
are the sampling instants of the two slicers.

The divider toggles on every rising edge of ``ckp`` and loads both slicer
clocks differently in its two states. At a held code the ``ckn`` rise of one
state comes up to 0.05 ps earlier than the other, and the ``ckp`` rise up
to 0.01 ps. The sweep takes its edges in the two states on
alternate codes, and a step read across the two states would carry that
difference. The bench therefore reads the state of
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
     - mean time from one line change to the next, CPU time of the held runs
       and of the whole bench

A step must exceed 0.1 ps to count. Behind the spine, two edges of one
divider state at one code read within 0.02 ps of each other with a 1 ps
maximum time step, and a held run lies within 0.4 ps of one at 0.5 ps. Below
0.1 ps a step cannot be told from none, and a trim that keeps the edge where it
was for one code is not monotonic for the deskew loop either. The smallest step
measured behind the spine, 0.48 ps at ff, is almost five times the resolution.

The measurement functions are in ``stolvo.trim`` and are tested in
``tests/test_trim.py``.

Results
-------

All figures come from the schematic, in the runs
``signoff sim signoff/stolvo.toml trim --corner CORNER --out build/signoff/trimsweep_try3_CORNER``
at commit ff8fdf8 (``make trim`` runs all four). None comes from the model.

.. list-table:: Trim bench, every code from 0 to 80
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - delay at code 0, rising and falling edge, ps
     - 93.36 and 94.16
     - 124.04 and 124.56
     - 113.04 and 113.74
     - 75.92 and 76.67
   * - delay at code 80, rising and falling edge, ps
     - 175.93 and 177.04
     - 234.85 and 236.77
     - 205.34 and 206.47
     - 144.82 and 145.60
   * - range, rising and falling edge, ps
     - 82.57 and 82.88
     - 110.81 and 112.21
     - 92.30 and 92.73
     - 68.90 and 68.93
   * - largest step, rising and falling edge, ps
     - 1.34 and 1.44
     - 2.04 and 1.76
     - 1.57 and 1.48
     - 1.30 and 1.33
   * - smallest step, rising and falling edge, ps
     - 0.60 and 0.47
     - 0.82 and 0.70
     - 0.69 and 0.62
     - 0.31 and 0.30
   * - ``monotonic``
     - 1
     - 1
     - 1
     - 1
   * - divider state 1 less state 0, rising and falling edge, ps
     - -0.01 and -0.04
     - -0.01 and -0.05
     - -0.01 and -0.04
     - -0.01 and -0.04
   * - sweep less held run at codes 0 and 80, largest, ps
     - 0.000 and 0.057
     - 0.000 and 0.084
     - 0.000 and 0.077
     - 0.000 and 0.053
   * - mean window, ps
     - 126.0
     - 126.5
     - 126.2
     - 125.8
   * - CPU time, held runs and whole bench, s
     - 41 and 166
     - 30 and 150
     - 33 and 145
     - 43 and 198

Every row holds. The largest step at the slow corners is 2.04 ps against 3 ps,
and the range at ff is 68.9 ps against 38 ps. The steps are uneven along the
code, because they sit on different node pairs. At ff they run from 0.30 to
1.33 ps. At ss the steps on odd pairs, which carry no keeper, average 1.53 ps
against 1.25 ps on even pairs.

The sweep and the held runs agree at code 0 exactly and within 0.084 ps at code
80, where the rising edge is the first edge after line 79 switched. The
falling-edge delay exceeds the rising-edge delay by 0.16 to 1.92 ps, most at ss
at code 80. That difference moves ``ckn`` away from one UI after ``ckp`` by the
same amount when the trim input is high for exactly half a period. It depends
on the edges at the trim input, and the blocks bench measures the spacing
through the whole forwarded-clock path.

Behind the clock spine
----------------------

The table above is from the bench before ``clock_spine`` stood ahead of the
trim, when a copy of the ``clock_rx`` output stage drove the trim input through
2 fF. The bench now drives the trim from the spine's far tap with a 1 ps
maximum time step. We ran it at every corner
(``signoff sim signoff/stolvo.toml trim --corner CORNER --out build/signoff/spine_trim_CORNER``,
at commit 108532e for ss and ff and 3bc9e4e for tt and ss_cold, which differ
only in the supply of the near-tap loads, schematic).

.. list-table:: Trim bench behind the spine, every code from 0 to 80, before and now
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - delay at code 0, rising edge, ps
     - 93.36 and 90.11
     - 124.04 and 120.35
     - 113.04 and 109.31
     - 75.92 and 72.73
   * - delay at code 0, falling edge, ps
     - 94.16 and 90.25
     - 124.56 and 120.50
     - 113.74 and 109.47
     - 76.67 and 72.83
   * - delay at code 80, rising edge, ps
     - 175.93 and 173.54
     - 234.85 and 231.57
     - 205.34 and 202.25
     - 144.82 and 142.72
   * - delay at code 80, falling edge, ps
     - 177.04 and 174.07
     - 236.77 and 233.29
     - 206.47 and 202.81
     - 145.60 and 143.12
   * - ``range_ps`` (the smaller edge)
     - 82.57 and 83.44
     - 110.81 and 111.22
     - 92.30 and 92.94
     - 68.90 and 69.99
   * - ``max_step_ps`` (the larger edge)
     - 1.44 and 1.34
     - 2.04 and 2.08
     - 1.57 and 1.54
     - 1.33 and 1.10
   * - smallest step, either edge, ps
     - 0.47 and 0.57
     - 0.70 and 0.77
     - 0.62 and 0.65
     - 0.30 and 0.48
   * - ``monotonic``
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
   * - sweep less held run at codes 0 and 80, largest, ps
     - 0.000, 0.057 and 0.000, 0.055
     - 0.000, 0.084 and 0.000, 0.095
     - 0.000, 0.077 and 0.001, 0.070
     - 0.000, 0.053 and 0.000, 0.036
   * - CPU time, held runs and whole bench, s
     - 41, 166 and 90, 429
     - 30, 150 and 89, 422
     - 33, 145 and 103, 508
     - 43, 198 and 104, 503

Every row still holds. The largest step at the slow corners is 2.08 ps against
3 ps, and the range at ff is 70.0 ps against 38 ps. The delays from the trim input are 2 to
4 ps shorter, partly because the tap buffer gives a sharper edge than the copy
of the output stage did and partly because of the finer time step. The bench
now costs two and a half to three and a half times as much CPU, most of it
from the 1 ps step. At 2.5 ps the same deck took 244 s at ss and 275 s at ff,
but wandered by 0.5 ps at ff. It runs well above the 3 CPU-minutes that the
plan allows.

Against the sweep with one code per window
-------------------------------------------

The previous bench held every code for the fewest whole half periods that let
one edge of each polarity cross the whole trim between the guards, 3 to 5 at
tt and 4 to 5 at ss, with the marker in period 6. We ran it at commit 59d1fa9
(``build/signoff/trimsweep_before_CORNER``) and compared every code.

.. list-table:: Sweep at one code a period less sweep with one code per window
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - largest difference of a delay, either edge, ps
     - 0.108
     - 0.210
     - 0.139
     - 0.074
   * - largest difference of a step, either edge, ps
     - 0.103
     - 0.204
     - 0.104
     - 0.083
   * - ``max_step_ps``, before and after
     - 1.444 and 1.443
     - 1.905 and 2.041
     - 1.527 and 1.571
     - 1.325 and 1.329
   * - ``range_ps``, before and after
     - 82.627 and 82.570
     - 110.894 and 110.812
     - 92.374 and 92.297
     - 68.929 and 68.899
   * - CPU time, whole bench, s (ff side by side)
     - 320 and 166
     - 360 and 150
     - 337 and 145
     - 301 and 194

The codes whose step sits on pairs 9 to 12 make the largest differences, the
rising edge reading up to 0.21 ps early at ss (code 47), which the held runs
confirm. At the high codes the old sweep read some falling edges late by up to
0.195 ps against the held runs, where the new one is within 0.02 ps. Code 0 is
the same to 0.001 ps in both, though the marker now sits two periods earlier.

The sweep deck runs for 11.4 to 11.5 ns against 19.7 to 24.6 ns, and the held
runs for 1.6 ns against 1.85 ns. The CPU times above come from runs that
shared the 8 cores with 6 to 20 other processes. Run side by side at ff with
a load of about 18 (``build/signoff/trimsweep_pair_before_ff`` at commit
59d1fa9 against ``build/signoff/trimsweep_pair_after_ff`` at commit ff8fdf8),
the bench took 194 CPU seconds against 301, 42 of them in the held runs
against 54, with the same figures as the first runs. A second run at tt took
174 CPU seconds. At ff the sweep costs 13.3 CPU seconds a simulated
nanosecond, against 11.5 at tt, and the bench stays above the 3 CPU-minutes
that the plan allows. Keeping only the vectors that the bench reads had saved
8 CPU seconds at tt before (``build/signoff/cpu2_trim_tt_pair_after`` at
commit 13259c0), and the 24 chain nodes that the sweep now keeps cost no
visible time.

The blocks bench keeps its sweep of every eighth code. Its lines switch in
groups of eight on one shared node, and the eight steps of a group load eight
of the twelve pairs along the whole chain, so there is no instant at which an
edge is clear of all of them.

Planted fault
-------------

``tests/faults/trim_load_control_grounded.patch`` ties the control port of the
chain-B load of every step to ``vss`` in place of ``t``, as a wrongly edited copy
of the line above would. Only the chain-A loads then switch. It is listed as a
``[[fault]]`` that must fail ``trim_range``, which holds at ff alone, so the fault
reruns the bench at one corner. Applied to a copy of commit ff8fdf8 and run at
ff (``build/signoff/trimsweep_fault_ff``), the bench printed a range of 35.6 ps
against the 38 ps of the row and 68.9 ps without the fault, and ``monotonic = 0``
(the smallest step fell to 0.091 ps). The sweep then reads the step nodes of
chain A alone from the netlist, and the lines switch clear of those nodes.

An earlier planted fault gave step 41 the control line of step 40. It failed
``trim_monotonic`` at ff (a step of -0.011 ps from code 41 to 42) and
``trim_step`` at ss (3.002 ps), but ``trim_monotonic`` holds at every corner, so
signoff reran the bench four times for it, about 21 CPU-minutes of the CI run.
