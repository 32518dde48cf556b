Divider chain: no operating point at ss_hot
===========================================

What was seen
-------------
With the ring-shaped drive, every chain run at ss_hot stopped before its first step with
"Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source
stepping all failed. An operating point of the same deck with one ``cml_div2`` alone also failed,
on the reference transistor ``xqref``.

Cause
-----
Two things combine. In reset, the emitter of the slave tail of each ``cml_div2`` hangs between an
rsil and an sg13_hv_nmos that is off, and out of reset the reset tail does the same, so those nodes
are held by leakage alone. A 1 Gohm shunt on every node (``rshunt``) lets gmin stepping converge for
the dividers, but the operating point then failed in ``cml_outbuf`` instead, whose inputs the bench
held 0.17 V apart at time zero. The pulse source starts at its first level, so the operating point
had the ring's outputs fully switched, a state that a running ring never rests in.

Fix
---
The drive now rests at the middle of the ring's levels until half a period into the run, as the
ring's own outputs do at its balanced operating point, and then repeats its trapezoid. With that,
the ss_hot check finds its operating point with no aid. The bench keeps one retry with 1 Gohm node
shunts (at most 3.5 nA a node) for a run whose operating point fails, and it prints
``node_shunts`` (``steps_with_node_shunts`` in the sweep) so that a run that needed them is seen.
The cells are unchanged.

Later change
------------
The retry with node shunts was taken out when every deck moved to the power-up start
(``one-start.rst``). The chain bench now starts from zero supplies and needs no operating point.
