References read from the ladder taps
====================================

What failed
-----------

The first reference run solved one operating point and read the 64 ladder taps,
taking each code's reference to be its tap, since the selector trees carry no
current at DC. Operating points through the trees at codes 0, 21, 42 and 63,
added as a check, gave ``ref_a`` 0.78 mV above tap 0 at code 0 at ss, an eighth
of a reference step.

Cause
-----

The unselected transmission gates of each tree leak from their taps into the
shared tree nodes. At 105 C the slvt pass devices leak enough that the output
settles off its tap, toward the other taps. At code 0 every other tap lies above.

A plain operating point of the ladder does not converge from the first guess at
any code. Each code needs dynamic gmin stepping, which warns of a singular matrix
on the way and takes about one CPU second.

Fix
---

The reference run now sweeps the code in one DC analysis and reads ``ref_a`` and
``ref_b`` at the tree outputs, both trees at the same code. Singular-matrix
warnings pass only when every gmin stepping in the log completed. The taps are
no longer read.
