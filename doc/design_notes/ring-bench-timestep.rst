Bench runs stopped by the solver
================================

In the first full run of the ring bench at tt, band 1 at v_i = 2.4 V stopped at 0.2 ns with
"Timestep too small" in the replica transistor of ring_bias. The run used a 18.7 ps step, which
the bench derives from the expected frequency of that slow band.

The operating point was correct, and the same deck ran through with a 10 ps step. The stall comes
from the self-heating node of the npn13G2 model with large steps.

The bench now caps the step at 10 ps. The cells are unchanged.
