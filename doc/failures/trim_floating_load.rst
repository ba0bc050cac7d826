Floating trim loads stop the operating point
============================================

What failed
-----------

The first delay_trim loaded each chain node with a MOS capacitor behind a
series NMOS switch gated by ``tk``. At ss_cold with the controls cleared, the
operating point did not converge (singular matrix at the capacitor gates, then
gmin and source stepping failed), so no transient ran at code 0.

Cause
-----

With the switch off, the node between switch and capacitor has no DC path. At
105 °C the junction and gate leakage of the models is enough to define it, but
at 0 °C it is not. The same node would also float in silicon and hold whatever
charge the last code left on it.

Fix
---

Each load is now a PMOS whose gate is the chain node and whose source and drain
are ``tk``. An asserted control lets the channel form while the node is low,
and a cleared control keeps it off. No node floats. We also tried an NMOS with
its gate on ``tk`` and its source and drain on the node, but its off-state
junction and overlap load was so large that three fins added only 0.8 ps per
step at ff and made the fixed delay half as long again. The PMOS form gives
about 1.1 ps at ff and 1.5 ps at ss per step of three fins.
