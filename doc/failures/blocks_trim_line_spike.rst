Trim line crossings found at power-up
=====================================

What failed
-----------

With the redesigned ``delay_trim`` the trim sweep at ss stopped because a trim line
had switched 15 ns away from its schedule. The measured rise of every switching
line lay at about 27 fs.

Cause
-----

The sweep starts from power-up (``uic``) with every node at 0 V, and in the first
femtoseconds every trim line spikes through mid-supply before its kit inverter pulls
it back low. The redesigned steps put the trim lines on transistor gates, and the
first ``delay_trim`` did not show the spike. The search for each line's rise began
at time zero, so it found the spike.

Fix
---

The search for each line's rise now starts one clock period before its schedule,
and the check that every line switches within 15 ps of its schedule stays.
