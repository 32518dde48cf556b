Divider chain: solver stall at 2.0 GHz
======================================

What was seen
-------------
At tt the 2.0 GHz step of the divider-chain bench stopped at 7.785 ns with "Timestep too small"
on ``xcml1.xqmck``, after the step had collapsed from 10 ps to 1e-23 s. The 2.5 GHz and 3.0 GHz
steps ran through, so the sweep ended without figures. A rerun with a 1 ps print step stopped at
the same time point on ``xcml1.xqref``, and removing the idle diode ``xqdum`` from a copy of
``cml_div2`` did not move it. After the stop, every npn13G2 instance in the deck reports NaN for
its temperature, junction voltages and currents. The rsil vmax warnings that come with the stop
are from the diverging iterates, not from the circuit.

Cause
-----
The bench tied its step to the input period (50 steps a cycle), which gives 10 ps at 2.0 GHz.
The latch outputs of the first ``cml_div2`` switch in 30 ps to 35 ps (20 % to 80 %) at any input
frequency, and the latch regenerates with a time constant of about 3 ps (8.7 mS from half the
0.45 mA tail into about 20 fF). A trapezoidal step of more than twice that time constant makes
the latch's companion matrix close to singular in mid-transition. One Newton iterate then left
the model's range, a VBIC self-heating node went to NaN, and ngspice retried every smaller step
from that iterate. Note that ngspice replaces a NaN temperature by zero only the first time,
which is the "temperature limiting function received NaN" message that every operating point of
this deck prints for the npn13G2 instances at zero bias.

Fix
---
The bench now holds the step at 3 ps or 1/50 of the input period, whichever is shorter. The same
2.0 GHz deck with a 5 ps step ran through, and with 3 ps it counts correctly at every stage in
178 s of CPU. The cells are unchanged.
