Slicer clock spacing spread by mismatch in clock_buf
====================================================

What failed
-----------

With ``delvtrand`` on every FinFET (25 mV over the root of the fin count, seeds
1 to 32), the offset testbench put ``ckn`` between 3.17 ps short of and 1.47 ps
beyond one UI after ``ckp`` at ss, and -2.70 to +1.59 ps at ss_cold. Mismatch
alone moved the spacing by -1.87 to +2.66 ps at ss, and without mismatch the
spacing was already -2.08 to -0.94 ps over the trim codes at ss. The two
slicer clocks must sit one UI apart within 2 ps.

Cause
-----

We gave one device at a time a shift of one sigma in the spacing deck of the
offset testbench and took the change of the spacing. Only the devices that
make the rising edges of ``ckp`` and ``ckn`` count, and at ss each of them
moved the spacing by 0.3 to 0.45 ps.

.. list-table:: Spacing change for one sigma on one device, ss (schematic)
   :header-rows: 1

   * - Device
     - Former, lvt
     - Now, slvt
   * - ``split`` PMOS
     - 0.34 (5 fins)
     - 0.19 (15 fins)
   * - ``split`` NMOS
     - 0.39 (4 fins)
     - 0.22 (12 fins)
   * - ``complement_inv`` NMOS
     - 0.44 (3 fins)
     - 0.19 (9 fins)
   * - ``true`` PMOS
     - 0.39 (8 fins)
     - 0.12 (24 fins)
   * - ``complement`` PMOS
     - 0.29 (8 fins)
     - 0.07 (24 fins)
   * - every other device
     - 0.13 or less
     - 0.05 or less
   * - root sum of squares
     - 0.88
     - 0.38

``split`` is the floor. A threshold shift moves its switching point, so the
rising and falling input cross it earlier and later, and the spacing follows
the slope of ``in``. More fins in ``split`` load the trim output and slow that
slope, so above about 27 fins the spread no longer falls. The nominal spacing
at ss lay about 2 ps below that at tt, from the duty error of the path ahead of
clock_buf. A size change in clock_buf moves the spacing at every corner in
proportion to its delay there, so it cannot undo a difference between corners.

Fix
---

Every path device of clock_buf is now slvt and three times as wide, with 15
over 12 fins in ``split``, 9-fin pass gate and complement inverter, and 24-fin
outputs. The larger overdrive cuts the delay change per millivolt of threshold.
The keepers keep the ratio of a quarter of the output in lvt. At ss the spread
under mismatch fell from -1.87 to +2.66 ps to -0.98 to +0.98 ps, and at one trim
code ``ckp`` arrives 7.4 to 8.7 ps earlier. The split ratio centres the nominal
spacing between the corners, and it now lies between -1.20 and +1.14 ps over
every trim code at tt, ss, ss_cold and ff. The 32 seeds at their trained trims
give -1.04 to +1.40 ps over the four corners, against -3.17 to +2.25 ps before.
The figures are from the blocks runs ``spacing_blocks_CORNER`` and the offset
runs ``spacing_offset_CORNER`` at commit ``7053543`` (schematic).

A first try widened only the devices of the rising edges (28 and 30-fin output
PMOS over 12-fin NMOS, 5-fin complement inverter PMOS). The spread at ss fell to
0.37 ps for one sigma, but ``ckp`` rose 10 ps before ``ckn`` fell and the
crossing sat at 0.84 of the supply, so both clocks of the divider latches were
high at once. Every stage now keeps the PMOS to NMOS ratio of the former
design, and the crossing stays within 2.3 ps of the opposite edge.
