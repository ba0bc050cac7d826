Double clocking and late outputs in d_cosim
===========================================

What failed
-----------

A 4-bit counter run in ngspice through d_cosim and Icarus stepped by two on
every clock edge, and its outputs reached the SPICE side 1 ns after the
Verilog event. In a run shorter than 1 ns no output changed at all.

Cause
-----

``adc_bridge`` reports an unknown level while its input lies between
``in_low`` and ``in_high``, so every clock edge arrives as 0, x, 1. Verilog
counts both 0 to x and x to 1 as a rising edge, and each flop was clocked
twice. The late outputs come from the d_cosim ``delay`` parameter, which
defaults to 1 ns like the other XSPICE delays.

Fix
---

The wrappers ``lane_tx`` and ``lane_rx`` keep the last known level of every
input bit and ignore x and z, so the logic sees one edge per clock edge. The
d_cosim model line sets ``delay=1p``, the smallest value that ngspice
accepts without a warning.
