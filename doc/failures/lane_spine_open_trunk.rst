Lane without a slicer clock behind the first clock_spine
========================================================

What failed
-----------

The first lane at tt on the first cut of ``clock_spine`` stopped with "no clock
edge around the RX divider release". Its waves held one start-up glitch on
``ckp`` and ``ckn`` and no clock after it, and ``rx_ck2`` never rose, so the RX
logic logged no word. The TX side ran as planned, with ``tx_ck2`` within 0.21 ps
of the block run's edges.

Cause
-----

A short run of the same deck to 1.6 ns, probing the clock path, showed
``rxclk_pad`` and ``ckr`` toggling at 8 GHz while the spine's far tap, which
feeds this bit's ``delay_trim``, never rose above 0.1 V. The first cut modelled
the spine wire as a capacitor on each tap and nothing between the taps, so the
trunk driver reached only the first tap. The block runs of that commit still
drove ``delay_trim`` straight from ``clock_rx``, so their trim sweep and the
trained codes showed nothing wrong.

Fix
---

The lane runs on the redesigned ``clock_spine``, whose trunk reaches every tap,
with the block runs' clock path through the same spine and this bit's trim at
its far tap, so the model trains on the clock that the lane sees.
