Lane stopped by a step back of the Icarus shim
==============================================

What failed
-----------

Once the lane clocked its logic through the routed insertion delays, two lane
runs stopped on a line of the ngspice log: ``Error: time reversal
(9.132e-09->9.130703643e-09) in Icarus Shim VPI!`` in a run at ss
(``build/signoff/lane_ss_final``, with the delays inside the logic model), and
two such lines at 8.985 ns in the tt lane of the clean-clone CI run of commit
5f9741f, with the delays on the clock bridges. The lane treats every line that
starts with ``Error`` as a failed simulation. The ss, ss_cold and ff lanes of the
same CI run compared 144 bits each with no error, and a tt run with the delays
inside the model (``build/signoff/lane_tt_chk``) showed no step back.

Cause
-----

ngspice evaluates the d_cosim instance at trial time points and may reject one
after the logic has run to it. The shim cannot take Icarus back, so it prints
the step back and the logic keeps its later time. The steps back seen were 1.19
to 1.30 ps, against a 1 ps logic time step. Moving the insertion delays from
transport delays inside the model to the bridges' own delays did not remove
them, so they come from the rejected steps themselves and not from where the
delay sits.

Fix
---

The lane parses each step back, prints their count and the largest, and fails
only on a step back above 2 ps. A smaller one moves the logic's view of an edge
by at most that much, which the check on the edges that the logic's flops saw
(from 1 ps before to 8 ps after the simulated edge plus its insertion delay)
still bounds. Unit tests cover the parse, a short and a long step back, and a
step back beside another error.

The lane at tt with this change (``build/signoff/lane_tt_rev``, commit 5f59453,
schematic) met the same two steps back, at most 1.19 ps, and printed them. It
compared 144 bits with no error, framed all 22 ``rx_d`` bytes as the model does,
and gave an eye of 349.49 mV and 0.770 UI and 0.247 pJ/bit. No clean-clone CI
run covers the change yet.
