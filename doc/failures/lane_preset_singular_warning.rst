Lane presets dropped at ss_cold
===============================

What failed
-----------

In the lanes at ss_cold (nominal and doubled wire loads, runs ``new_lane_ss_cold``
and ``lane_wire2x``) the operating point that presets the reference network and
the clock receiver was thrown away, and the references started at 0 V. The lanes
still passed, because the references settled before the compared bits.

Cause
-----

The preset deck goes straight to gmin stepping (``noopiter``), and at ss_cold a
selector tree of the divider ladder gives a singular-matrix warning on the way.
The lane treated any such warning as a failed run, although gmin stepping
completed and the operating point was written.

Fix
---

The presets take the same rule as the block runs. A singular-matrix warning is
accepted when every gmin stepping that started has completed and no other fatal
line is in the log. The ss_cold lane (run ``check_lane_ss_cold``) now presets
its references to 150.8 and 158.0 mV, and its figures are unchanged.
