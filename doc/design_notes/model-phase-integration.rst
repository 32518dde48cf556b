Ring phase across a pump edge
=============================

The closed-form test of the time-domain loop (a second-order loop with C_P negligible) failed by
3.3 % of the step. The proportional correction of each cycle was 8 % smaller than I_P R_P K_P
times the error.

Cause
-----
Each substep took the ring frequency at its start, middle and end and integrated the parabola
through them. When the proportional current starts at the substep's start, v_p jumps almost at
once, so the start point still carries the old frequency and Simpson's rule loses a sixth of the
change over that substep.

Fix
---
The ring is now expanded about the middle of each substep with its fitted gains, and v_i (linear
in time) and v_p (exponential toward its target through R_P C_P) are integrated exactly. The test
then passes within 3 % of the step.

The lock state also set v_p to its mean, not to its value on the periodic ripple just before a
reference edge, which moved the phase by 2 ps over the first 20 cycles. lock_state now runs a
few cycles with v_i and the fb edge held before it hands the state over.
