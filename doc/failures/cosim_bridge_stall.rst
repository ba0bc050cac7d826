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

The lane runs the RTL in Icarus outside the transistor deck. The TX logic
(prbs9_gen and ser16to8) runs first, on clock edges at the times that the reset
TX divider gives, and each byte enters the deck through a kit buffer 100 ps
after its ck2 edge, inside the 0 to 150 ps launch window of ser8to4. After the
transistor run, the byte on rx_d before each rising edge of rx_ck2 is read back
and des8to16 runs on it in Icarus. The lane also uses KLU, which is faster than
Sparse on this deck.

The specification asks for the 16:8 and 8:16 stages to be co-simulated through
d_cosim. That stays open in the pending list.
