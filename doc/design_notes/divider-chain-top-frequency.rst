Divider chain: the stop at 9.0 GHz
==================================

What was seen
-------------
At tt the first divider-chain sweep counted correctly up to 8.5 GHz, and at 9.0 GHz ngspice
stopped with "Timestep too small" on a collector node of the first ``cml_div2``.

Cause
-----
Two things happened in the same run. The stop itself came at 17.2222 ns, the stop time of the run,
after a last step of 1.06e-22 s. The bench stepped on a fixed 2.22 ps grid and set the stop time to
a whole number of input cycles, so rounding left a sliver of a step before the stop, and a
trapezoidal step that short makes the latch matrices singular. It says nothing about the
divider. The waveforms written up to that point show that the chain had already stopped counting,
because ``fb`` spanned 27.9 input cycles instead of 24. At 2.25 GHz ``tspc_divm`` (first cut) counts
7 instead of 6 at msel 2, which matches its own bench, whose sweep at tt stops at 2.344 GHz of clk.
Every ``cml_div2`` and ``cml_to_cmos`` stage still counted at 9.0 GHz.

Fix
---
The bench now ends each run half a step off its step grid, and it judges the chain from the
waveforms within a window that ends one input cycle before the stop. The limit at the top of the
chain is ``tspc_divm``, whose feedback path sets the highest clk frequency at which it divides
correctly. The redesigned tap logic (see the note on the device count of ``tspc_divm``) moves the
tt limit of that cell from 2.344 GHz to 2.375 GHz, against the 2.10 GHz of clk that band 31 plus
10 % needs at tt.

The bench drive
---------------
The first chain bench drove the first ``cml_div2`` with a 0.35 V single-ended sine. The ring at
band 31 swings only 0.19 V single-ended at tt (3.036 V to 3.229 V), because its nodes no longer
settle within a cycle. The bench now runs the ring at the band it checks, takes its levels and its
20 % to 80 % edge time, and drives the chain from a trapezoid with those levels and edges through
300 ohm, loaded by ``cml_outbuf`` as in the loop.

Still open at tt
----------------
Band 31 of the extracted ring now runs at 8.576 GHz at tt, so the check frequency is 9.44 GHz, which
is 2.36 GHz of clk. The chain bench at tt counts correctly up to 8.5 GHz, and from 9.0 GHz ``fb`` and
``fb2`` miscount while both ``cml_div2`` stages and ``cml_to_cmos`` still count. The check
therefore fails at tt (``check_counted = 0``), and ``tspc_divm`` needs more speed at the top of its
range.
