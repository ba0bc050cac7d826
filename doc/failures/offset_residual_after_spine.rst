Slicer offset missed at tt on the corner data of the spine
==========================================================

What failed
-----------

With the stored corner data made again on the slice with ``clock_spine``, the
resized ``clock_rx`` and the retimed TX divider, the offset bench gave a worst
residual of 17.94 mV at tt (seed 32, slicer A, offset +56.5 mV, reference code
18) and -17.28 mV on seed 31, slicer B (offset +34.5 mV, reference code 16),
against the 15 mV of the specification. The clean-clone CI run of commit
72642fc printed it, and the row, met at every corner before, failed there. The
other corners gave 9.73 mV at ss, 12.09 mV at ss_cold and 9.90 mV at ff.

Cause
-----

The same seeds and offsets gave 3.95 mV and -3.28 mV on the corner data of the
former clock path (run ``v6_tt``), where training took trim code 63. On the new
data it takes code 52 or 53, so the references are swept at another sampling
instant of the model's eye. Both slicers with a residual over 15 mV have offsets
above 34 mV, so their clean reference runs are cut by code 0 of the ladder and
centred by the length of the other slicer's run. The trained references sit two
codes above and below the centres. The design review of the ladder (D2) gives
the 16-word window of the sweep as able to pass up to 2.6 codes beyond a clean
edge at tt, and two codes at 7.5 mV a code is the residual seen. This is the
likely cause. It was not traced step by step in the training records.

Fix
---

The model's own clean ranges of these slicers show the cause. At the trim of
the reference step, seed 31's slicer A was clean over 40 codes and slicer B,
cut at code 0, would have been clean over about 35; centred half of A's run
below its inner edge, B lands 2.3 codes low. Seed 32's two eyes differ less,
and its 2.4 codes came mostly from the 16-word windows passing beyond its inner
edge (review D2). The peer's run is an estimate of a cut run's height, and both
errors are spreads of that estimate.

The training now sweeps the references once more after the second deskew, at
the trim that lock uses, and keeps the middles of that sweep. Rerunning only the
training on the mismatch samples of the failing CI run gave a worst residual of
10.4 mV at tt, 9.6 mV at ss, 8.9 mV at ss_cold and 10.6 mV at ff. The second
sweep moved seed 32's slicer A by one code and seed 31's slicer B by two, at a
trim one code from the first; part of that is the trim and part a new draw of
the windows at the run edges, so review D2 stays open. The step costs 1.3 µs of
training. On the corner data made again after the change to the blocks trim
sweep, the offset bench gave 10.35, 9.60, 12.06 and 10.62 mV at tt, ss, ss_cold
and ff (runs ``off2_CORNER`` at commit 3e86de2).
