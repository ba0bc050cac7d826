Sampler input capacitance lost below a 200 mV reference
=======================================================

What failed
-----------

At the crossed corners ff_hot_low, ff_hot_high and ss_passives_low the sampler
bench printed ``input_cap_ff = nan``, although every measure behind it had
succeeded.

Cause
-----

The input steps by 400 mV around the operating point of ``ref_a``, so its low
level is ``ref_a`` less 200 mV. Wherever code 32 gives less than 200 mV, the
low level lies below ground. The guard that was meant to catch a failed
``meas`` (which keeps the starting value of -1) tested for any negative level
and so discarded a real one. The same holds at the locked ff corner, where
``ref_a`` is about 181 mV.

Fix
---

The guard now tests for the starting value itself. The run at tt_cap_high,
where the low level is -27 mV, printed 0.37 fF with the new guard. At the
locked ff corner (run ``locked/ff/sampler``, low level -19 mV) the bench now
prints 0.26 fF, the value in the sampler's results, and every other figure of
that run equals the recorded one.
