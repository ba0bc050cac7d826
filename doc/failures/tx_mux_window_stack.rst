Slow merge node in the first mux4to1
====================================

What failed
-----------

The first mux4to1 selected each retimed stream with a tristate branch of three
devices in series on each side (data, opening phase and closing phase), all
four branches sharing one merge node. At tt the merge node took 35 to 48 ps
from 20 to 80 percent, and the crossings of ``out`` moved between 0.38 and
0.84 UI after the phase edges, depending on the bits before them. The txchain
bench failed its check on the spread of the output crossings.

Cause
-----

Three two-fin devices in series drive like less than one fin, and the merge
node carried the drains of eight devices and the gate of a three-fin output
inverter. The node did not settle within one UI, so every bit started from
where the previous bits had left it.

Fix
---

Each window is now decoded once by its own NOR and NAND of two phases
(``ck_k`` high and the phase after it low), and each branch is a tristate of
two three-fin devices in series. The closing devices of the window gates have
two fins, so a window ends slightly ahead of the next one opening instead of
fighting it. In a schematic run of the txchain deck at ss the output crossings
now lie between 0.65 and 0.77 UI after the phase edges.
