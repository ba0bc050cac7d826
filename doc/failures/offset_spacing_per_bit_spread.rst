Slicer clock spacing spread by mismatch in delay_trim
=====================================================

What failed
-----------

With mismatch on every FinFET of the RX clock path, the offset testbench puts
``ckn`` between 2.21 ps short of and 2.74 ps beyond one UI after ``ckp`` at ff,
and between 4.96 ps short of and 4.45 ps beyond at ss, over the 32 seeds
(runs ``v6_CORNER`` with ``clock_rx`` of commit ``ef20458``, schematic). The
two slicer clocks must sit one UI apart within 2 ps at every corner. Without
mismatch the spacing lies within 0.42 ps of one UI at every corner.

Cause
-----

The part that ``clock_rx`` and the spine share spreads with a sigma of 0.28 to
0.50 ps over the corners. The rest, each seed's spacing less its shared part
and the nominal, spreads with a sigma of 1.25 ps at ff, 1.59 ps at tt, 2.00 ps
at ss_cold and 2.40 ps at ss. It comes from ``delay_trim`` and ``clock_buf``,
which each bit has for itself. ``clock_buf`` alone spread the spacing by -0.98
to +0.98 ps at ss in the former spacing run, so most of it is ``delay_trim``,
whose chains, two-fin keepers and two-fin load switches had never been run
with mismatch.

Fix
---

Wider devices in ``delay_trim``, in two steps, with the spine's first stages
and the ``clock_rx`` output stage grown to match. The three attempts and their
figures are in the failure note on the high time of the forwarded clock spread
by mismatch in ``clock_rx``. With 36-fin chain devices, a 12-fin keeper pair on
every node pair and 12-fin load switches, the per-bit part spreads with a sigma
of 0.42 ps at ff to 0.73 ps at ss, and the spacing stays within 1.74 ps of one
UI at every corner (offset bench runs ``b3_off_CORNER``, schematic). That
bench's spacing run reads the spacing long against the lane (offset notes,
Results).
