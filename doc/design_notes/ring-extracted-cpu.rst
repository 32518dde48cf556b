Extracted ring too slow to simulate
===================================

What was seen
-------------

With ring_osc's layout key set, ``signoff sim signoff/errclk.toml ring --corner tt`` stopped at the
ring bench's 20 minute time-out, and the same bench run directly on Magic's netlist took 2258 CPU s
against 258 s on the schematic. One band 31 run of the drawn-ring deck took 95 CPU s against 6 s.

Cause
-----

Magic's netlist holds 433 devices (the pfet fingers and the rsil segments are separate devices)
and 2037 capacitors, and it leaves the body of every rsil segment as a net of its own that only
capacitors reach. Sign-off ties each such net to ground through 1e15 ohm. Copies of the band 31
deck on variants of that netlist gave these CPU times:

=====================================================  =========  ==============
netlist                                                CPU (s)    band 31 (GHz)
=====================================================  =========  ==============
Magic's, as extracted                                  95         8.467
pfet fingers joined into one device each               68         8.432
fingers joined, floating nets tied with 1e12 ohm       13         8.432
fingers joined, couplings to floating nets removed     9          8.535
=====================================================  =========  ==============

The 1e15 ohm ties slowed every run five to seven times with no change in frequency, while joining
the fingers moved band 31 by 1 % (PSP splits the junction perimeters by finger count) for a
further 15 %. In a later pair of runs at the same machine load, grounding the couplings under
1 fF at both ends cut the analysis time from 19.8 to 13.8 s with the same number of iterations.
It moved band 31 by +0.1 % and band 0 by -0.8 to -0.9 % at every corner (``make ring-ratio``
before and after).

Fix
---

``make extract`` takes Magic's netlist from ``signoff extract`` and ``python/errclk/reduce.py``
writes ``build/extracted/ring_osc_sim.spice`` from it, which both configurations name as the
extracted netlist of ring_osc. It keeps every device as extracted, ties the floating nets with
1e12 ohm (3 fF then gives 3 ms), grounds the 1399 couplings under 1 fF at both ends (90 fF in all),
sums capacitors between the same two nets and drops the 21 floating nets that only the supplies
reach afterwards. The ring bench at tt then takes 767 CPU s (before the couplings were grounded),
and the bench's time-out is 45 minutes, since eight benches share the machine in CI.
