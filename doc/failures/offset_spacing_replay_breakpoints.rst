Replayed clock line stalled the spacing run
===========================================

What failed
-----------

The first spacing run of the whole RX clock path replayed one period of the far
end of the clock line as a PWL source with a point every 0.5 ps. Three copies of
the path over 620 ps took 368 CPU seconds at tt, with a median time step of
0.08 ps, so the 33 copies of the bench would have taken over an hour.

Cause
-----

ngspice puts a breakpoint at every PWL point and takes a tenth of the breakpoint
spacing as its step after each one. With a point every 0.5 ps the step never
grew above 0.05 ps, whatever the circuit did.

Fix
---

The period is now the table of a behavioural source, ``pwl()`` of the time
modulo the period, which sets no breakpoints. The same three copies over
420 ps took 226 time points and 24 CPU seconds. A maximum step of 1 ps instead
of 2 ps moved the spacing of each copy by less than 0.1 ps, and 5 ps moved it by
up to 0.7 ps at no saving of CPU, so the run keeps 2 ps.
