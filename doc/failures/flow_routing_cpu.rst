CPU of the logic's flow above its budget
========================================

What failed
-----------

The plan gives the flow bench 30 CPU-minutes once. The first run of the kit's
stock flow on the per-bit logic with our constraints, at 60 % core utilisation,
took 3,888 CPU s (65 minutes), and routing took 3,340 s of it. Routing was
clean at the end (0 violations, 0 antenna violations).

Cause
-----

Detailed routing of about 6,600 cells on the kit's first metal layers costs
most of it. Pin access alone ran twice, once before global routing (191 s of
wall time on two threads) and again in the detailed router (418 CPU s). The
router's first pass cost about 13 CPU-minutes and left 1,500 violations, and
three more passes took them to 0. A denser floorplan made access and the
repair passes dearer, not cheaper, although it shrinks the grid.

Attempts
--------

Each attempt ran the whole flow with two threads on the logic of commit
50b5b87, from ``make -C $FLOW_HOME`` with the floorplan changed in a copy of
``flow/config.mk``, on the 8-core machine shared with lane runs and the other
attempts (load average 5 to 10). Stage figures are the CPU times in the stage
logs, and the whole flow's figure is the user and system time of ``make``.

.. list-table:: Flow CPU by floorplan (CPU s)
   :header-rows: 1

   * - Attempt
     - Synthesis to tree
     - Global routing
     - Detailed routing
     - Whole flow
   * - 1: utilisation 60 %, density 0.70
     - 420
     - 519
     - 2,821
     - 3,888
   * - 2: utilisation 70 %, density 0.80
     - 440
     - 575
     - 3,275
     - 4,402
   * - 3: utilisation 45 %, density 0.55, two sites of padding in global and
       one in detailed placement
     - 503
     - 175
     - 2,388
     - 3,185

Padding the cells took pin access from 191 s to 25 s of wall time in global
routing and from 418 to 48 CPU s in the detailed router. The first detailed
pass still cost about 13 CPU-minutes at every floorplan tried.

Fix
---

We kept the third floorplan. On the logic of commit 9d8fe75, with its timing
repairs, the flow bench took 3,664 CPU s, of which detailed routing took 2,922
(slice logic notes, Routed logic). The bench is still over its budget, so the row
``flow_cpu`` stays open in ``signoff/pending`` with the figure of the clean-clone
CI run. A shorter route needs fewer cells in the logic, which none of these
attempts changed.
