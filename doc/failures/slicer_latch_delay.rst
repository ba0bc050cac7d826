Slicer output too slow at the slow corner
=========================================

The first slicer followed the StrongARM with a NOR set-reset latch, with lvt
devices throughout and four-fin input and tail devices. At ss it put a 20 mV
decision on ``q`` 45 to 57 ps after the rising edge of ``ck``, against about
40 ps allowed, and a 2 mV decision took close to 60 ps.

Two causes added up. A rising ``q`` needed ``set`` to pull ``qb`` down and
then the stacked PMOS of the other NOR gate to pull ``q`` up, which cost 20 to
30 ps at ss. The NOR inputs also put six fins of gate on ``set`` and
``reset``, which slowed the regeneration itself.

The latch was replaced by output drivers. ``reset`` pulls ``q`` down directly
and ``set`` pulls it up through one small inverter skewed to trip early, with
a weak keeper holding ``q`` and ``qb`` through the reset phase. The devices
of the StrongARM moved to slvt, the tail to 14 fins and the input pair to 6
fins. The 20 mV delay at ss fell to about 40 ps.
