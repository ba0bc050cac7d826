Bytes launched before their tx_ck2 edge
=======================================

What failed
-----------

The first edge run entered each byte 100 ps after the nominal 2 GHz edges of
the lane's first timeline, from 1.25 ns. At ss the first ``tx_ck2`` edge after
the divider release came at 1.365 ns, so byte 0 entered 15 ps before it, outside
the 0 to 150 ps launch window of ser8to4, and the run stopped with a bit-index
error.

The same run showed the mux output toggling until 1.6 ns, because the
serialiser latches hold their start-up states until the first 2 GHz edges after
the release. A run of ones from serial bit 25 then had only 25 UI of zeros before
it.

Cause
-----

The TX top now buffers the quarter-rate phases on its own supply, and with the
divider and the logic clock buffer the first ``tx_ck2`` edge comes about 115 ps
after its ``ck4_0`` edge at ss. The lane takes the same edges from the corner
data, so a fixed nominal edge is wrong at every corner.

Fix
---

A short run of the TX with its bytes held at zero gives the first ``tx_ck2``
edge, and the edge run enters each byte 100 ps after it, as the lane does. The
edge run checks that its own ``tx_ck2`` edge lies within 2 ps of the one that
launched the bytes. The run of ones now starts at serial bit 49, so at least
48 UI of zeros follow the last start-up toggle, and the run checks that the mux
output stays low over those 48 UI.
