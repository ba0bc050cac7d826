Serial order of the ser8to4 stand-in
====================================

What failed
-----------

With the byte tied to d0 = d3 = 1, the first TX stand-ins gave the serial
pattern ``d4 d5 d2 d3 d0 d1 d6 d7``. Streams 2 and 3 were half a 2 GHz period
out of step with streams 0 and 1.

Cause
-----

Streams 2 and 3 selected d[k] while I was low. Their first window in a frame
falls while I is high, 2 UI after the start of the frame, so they sent d[k+4] of
the previous byte there. A single register taken on the falling edge of I also
changes in the middle of their second window.

Fix
---

Streams 2 and 3 now send d[k] while I is high and d[k+4] while it is low. Their
byte is taken on the falling edge of I and again on its rising edge, so it holds
over both windows. With d0 = d3 = 1 the serial pattern is ``10010000``. The
transistor ser8to4 has the same constraint, which the TX chain bench checks.
