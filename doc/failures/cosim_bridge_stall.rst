XSPICE bridges into transistor gates
====================================

What failed
-----------

With the logic in the deck through d_cosim, the lane made no progress. Under the
default Sparse 1.3 solver it stalled at the first logic clock edge with a time
step near 1 fs, and under KLU it needed 13 to 16 Newton iterations per time
point. One nanosecond of the lane did not finish in 400 s of CPU time. The same
deck with the byte tied to constants ran a nanosecond in 61 s.

Cause
-----

The cost comes from dac_bridge outputs that drive kit-cell gates, not from the
co-simulation. A four-bit counter made of native XSPICE flip-flops behind four
dac_bridges into BUFx4 cells was as slow as the Icarus and Verilator versions,
and a bridge into a plain capacitor was fast. The stall grows when bridges
switch at different times: delaying one bridge of four by 7 ps made the counter
deck ten times slower. The lane's behavioural stand-ins are built on the same
bridges and stall in the same way.

Fix
---

The bridges now follow the settings that keep kit-cell gates from stalling. Each
dac_bridge has 10 ps edges and a mid-supply undefined level, and drives its kit
inverter pair through 1 kohm times res_scale. Each adc_bridge has 1 ps delays,
the d_cosim instance has a 1 ps delay, the solver is KLU, and ``set xtrtol=7``
restores the truncation tolerance that XSPICE devices force to 1. With these
settings the whole lane deck with prbs9_gen, ser16to8 and des8to16 in one
d_cosim instance took the same Newton iterations and time points over 0 to 4 ns
at tt as the same deck with the bytes replayed as PWL sources (15450 against
15468 iterations at a 1 ps step). Its CPU time was 10 percent higher, which
comes from the 11 kit inverter pairs that buffer the bridges.

At the lane's 2.5 ps maximum step ngspice prints "XSPICE time is behind vtime"
at some logic clock edges, by less than 1 ps after a rejected step. A 500 ps
logic clock does not notice it.
