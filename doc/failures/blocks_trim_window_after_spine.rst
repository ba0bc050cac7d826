Blocks trim sweep without an edge in a code's window
====================================================

What failed
-----------

On the slice with ``clock_spine`` the trim sweep of the blocks bench stopped
twice with ``no edge crosses the trim between ... s`` before any figure:

- at ss and ss_cold with the cells of the second spacing attempt (wider
  ``delay_trim`` chains, ``make cases`` runs ``build/cases/ss`` and
  ``build/cases/ss_cold``), which is why those cells were not kept;
- at ss under the planted fault ``series_resistor_without_device`` in the
  clean-clone CI run of commit 72642fc (window 4.9766 to 5.2661 ns), so the
  fault's row ``model_eye_1e15`` gave no value at ss instead of a failing one,
  and the fault was not counted as caught. It had been caught before the spine.

Cause
-----

Each code of the sweep was held for a whole number of half periods, five at ss,
and the change came 19 ps before a rising edge at the trim input ``ckb``. With
an odd number of half periods every other window began on a falling edge, whose
lead was shorter by the duty error of ``ckb``. A code counts the first edge that
enters the trim at least 15 ps after the trim line crossed mid-supply. Under the
fault, ``ckb`` was high for 59.7 ps, 2.8 ps short of one UI, and the trim line
of code 48 switched 1.3 ps late, so the falling edge entered 14.9 ps after its
code and did not count, and the next one left the trim after the window closed
(waves of the fault run ``series_resistor_without_device`` at ss in the
clean-clone CI run of commit 72642fc).

Fix
---

Each code is now held for whole clock periods, so every window begins on a
rising edge 19 ps after its code and the falling edge follows half a period
later. The window is sized with the longest high time of ``ckb`` that the clock
front run measures, not with one UI. This adds one half period to each window
at ss and ss_cold (the sweep took 106 CPU s at ss under the fault). The unit
tests replay the failing case: ``ckb`` 2.8 ps short of one UI, a 175 ps trim
and trim lines 1.3 ps late, which the old window rule lost.

Under the fault, the blocks bench at ss now runs to the end and gives
``model_eye_1e15`` of 0 UI, which fails the row (run
``build/signoff/fault_ss``, commit 24881a9 with the fault's patch applied to a
copy, schematic and model). The second spacing attempt was not swept again.
