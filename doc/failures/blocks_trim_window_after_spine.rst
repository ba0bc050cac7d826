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

Each code of the sweep is held for a whole number of half periods sized from the
longest trim delay that the clock front run measures, and a code counts the first
edge that enters the trim after the window opens and leaves it before the window
closes. Both failures come when the clock path ahead of the trim changes (a wider
chain behind the same input stage, or a clock driver without its series resistor
on the forwarded-clock line), which moves the edges against that window. It was
not traced further in this session.

Fix
---

None yet. The window rule of the sweep needs to hold for any clock path that the
front run has measured, so that a changed driver gives figures rather than an
error.
