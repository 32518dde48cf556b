Oscillator and dividers stand-in of the settling run
====================================================

What was seen
-------------

The first stand-in used the delay parameters of XSPICE's ``d_osc`` for the divider latency. A run
with ``rise_delay=2n`` put the first fb edge at the same time as one with ``rise_delay=1e-12``.

Every version with an XSPICE code model cost about twice the time points of the same deck with fb
from a plain PULSE source. Over 0.1 us of the settling deck at tt (with the same cells in each run)
the transient took these Newton iterations:

=================================================  ==========  ========  ========
fb made by                                         iterations  accepted  rejected
=================================================  ==========  ========  ========
PULSE source, no code model in the deck            5974        1307      177
PULSE source and one unconnected ``d_buffer``      11038       2388      708
PULSE source and one unconnected ``square``        11590       2508      773
``square`` driven by the tuning law                11784       2759      685
``d_osc``, ``d_buffer`` and ``dac_bridge``          12146       2451      824
B-source phase integrator, no code model           6317        1167      247
=================================================  ==========  ========  ========

The B-source version integrated the frequency deviation on a capacitor and made fb as
``tanh(k sin(2 pi phase))``. It was cheap, but the solver stepped across the fb edge (0 to 0.8 V in
one step of about 60 ps), so the PFD saw each edge up to a step late. Its error trace moved by 31,
59, 50, 60, 4 and 70 ps between successive pairs where the ``d_osc`` stand-in moved by 35 to 46 ps
in a smooth decay. A slower edge (k = 50) did not cure it.

Cause
-----

Neither effect of the code models was traced in the ngspice source. The runs show only that
``d_osc`` leaves its delays unused and that any code model changes the step control of the whole
transient. A B-source edge carries no breakpoint, and the local truncation error of the fb node did
not stop the solver from stepping over it.

Fix
---

The latency is a ``d_buffer`` after ``d_osc``, and the stand-in keeps ``d_osc``, whose events put a
time point on every fb edge. The settling run pays the doubled step count for edges the PFD sees at
the right time. Its CPU time is recorded in ``doc/design_notes/loop-runs-cpu.rst``.
