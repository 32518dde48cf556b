Operating point with the pumps attached
=======================================

What was seen
-------------

With the real ``pump_prop`` and ``pump_st`` on ``iprop`` and ``ist``, the operating point of the
vmid bench failed in 3 of 15 fresh runs at ss_hot (five msel codes, each with 0 and 1 mA either way
on vmid). Every node went to NaN and ngspice named the follower npn13G2. A direct jump from 1 mA
drawn to 1 mA pushed failed the same way at tt. With nfet diodes in place of the pumps, all 15 runs
converged at ss_hot. A transient that steps msel with the pumps attached also stalls at the code 1
to code 2 edge at ff_cold (timestep too small, at 7.885 us, on the unit npn13G2 of the core).

Cause
-----

Not found. The failures move with the load, the start point and the solver options, which points
to convergence rather than to a second operating point, and the transients into diodes settle to
the same values as the operating points.

Fix
---

The bench takes the impedance and the diode figures from operating points with nfet diodes on the
reference outputs, and returns to the unloaded point before it pushes current into vmid. The
references into the real pumps come from a transient that starts at zero supply, so it needs no
operating point. When that transient stalls, the bench keeps the diode figures and prints
``pump_load = diodes``. The top-level loop can meet the same convergence problem, and a ramped
supply is the suggested start for it.
