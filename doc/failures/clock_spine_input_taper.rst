Clock spine high time spread by its input stage
===============================================

What failed
-----------

The first sized clock_spine drove the trunk through three inverters (8 over 7,
56 over 48 and 300 over 240 fins) and buffered each tap with one inverter of 20
over 16 fins. Without mismatch it kept the high time of the clock within 0.5 ps
at every corner, with the wire loads doubled too. With ``delvtrand`` on every
spine device (25 mV over the root of the fin count, seeds 0 to 31) the high time
at tap16 moved by a standard deviation of 0.42 ps at tt and 0.59 ps at ss_cold,
and by -2.06 to +0.83 ps at ss_cold. The spine's share of the slicer clock
spacing should stay well below 0.6 ps.

Cause
-----

We gave one device at a time a shift of one sigma and took the change of the
high time at ss_cold. The input stage moved it by 0.31 and 0.32 ps, three
times as much as any other device. It drove a load seven times its own size,
so its output edge was slow, and a threshold shift changes the delay of a slow
edge in proportion. Each device moves only the edge that it drives, so the
change goes straight into the high time. The input gate is held to about 16
fins on the output of clock_rx, so the stage cannot simply be made wider.

Fix
---

Five inverters now taper by about three from the input (9 over 7, 22 over 16,
60 over 46, 160 over 120 and 420 over 320 fins), so every stage has a short
edge. The delay to tap16 stayed the same (35.7 ps at ss_cold against 36.0 ps)
and the tap inverter sees a faster trunk edge. Over the same 32 seeds the high
time now moves by a standard deviation of 0.32 ps at tt and 0.40 ps at ss_cold,
and by -1.08 to +0.91 ps at ss_cold.

.. list-table:: High time change at tap16 for one sigma on one device, ss_cold (schematic)
   :header-rows: 1

   * - Device
     - Three stages
     - Five stages
   * - input stage PMOS, NMOS
     - 0.31, 0.32
     - 0.19, 0.22
   * - second stage PMOS, NMOS
     - 0.13, 0.13
     - 0.10, 0.11
   * - later trunk stages, each device
     - 0.06 or less
     - 0.07 or less
   * - tap16 PMOS, NMOS
     - 0.15, 0.16
     - 0.10, 0.12
   * - root sum of squares
     - 0.53
     - 0.37

The input stage is still the largest share. A threshold shift there moves its
switching point on the edge from clock_rx, so only a faster edge at ``ckr`` or a
wider input gate would cut it further. These runs are design checks of the
spine alone, driven by a copy of the clock_rx output stage with the input stage
of a trim on every tap, made by a script outside the project
(``build/hand/mc_CORNER_SEED``, schematic), and are not a bench of the project.
