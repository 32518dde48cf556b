Divider chain: false count failures
===================================

What was seen
-------------
In the first complete sweep at tt, the chain failed ``fb`` at 7.0 GHz and ``clk4`` at 8.5 GHz,
while 7.5 GHz and 8.0 GHz passed, and the sweep stopped with ``f_max_counted_ghz = 6.50``. The
stage periods in those runs were correct. At 7.0 GHz the ``fb`` periods were 23.94 to 24.00 input
cycles and the ``fb2`` period was 47.997, and at 8.5 GHz every period was within 0.06 cycles of
its ratio.

Cause
-----
The bench counted the source zero crossings between successive stage edges. The ``fb`` edges sat
at 0.99 to 0.001 of a source cycle after a crossing, so a few picoseconds of settling drift moved
one crossing in or out of an interval and the count read 23.

Fix
---
The bench now measures every stage period in source cycles and requires each period to lie
within a quarter cycle of its ratio, with no runt edges and the full number of edges. A dropped
or added pulse still moves a period by a whole cycle or more.
