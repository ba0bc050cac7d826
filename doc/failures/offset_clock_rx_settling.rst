Spacing run started off the settled input of clock_rx
=====================================================

What failed
-----------

The spacing run started every copy of ``clock_rx`` with its self-biased input
at the level of the line run, shifted by the difference of each seed's trip
point at DC. At ss_cold a run of the copies alone gave a nominal ``ckr`` high
time of 63.40 ps and a spread of 0.17 ps over 330 ps, but 62.16 ps and 0.25 ps
when the same run went on to 1.2 ns.

Cause
-----

The input of ``clock_rx`` settles through its feedback resistor. The line run
started from zero and was still settling at 1.5 ns at ss_cold, and under a large
swing the input settles where the mean of ``amp`` equals it, not at the trip
point found at DC. An input a few millivolts off moves the high time for the
whole of a 480 ps run. The figures above are from hand-built runs of 33 copies
of ``clock_rx`` and the spine with 64-fin first stages, made from the bench's
functions (schematic).

Fix
---

A settling run now drives every seed's ``clock_rx`` alone from its own pad for
24 periods (3 ns) and takes the level of every node of each copy at the phase
where the replayed period starts. Those levels preset the spacing run. The
bench fails if any copy's input still moves by more than 0.2 mV in the last
period of the settling run.
