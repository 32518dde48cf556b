Bench runs stopped by the solver
================================

In the first full run of the ring bench at tt, band 1 at v_i = 2.4 V stopped at 0.2 ns with
"Timestep too small" in the replica transistor of ring_bias. The run used a 18.7 ps step, which
the bench derives from the expected frequency of that slow band. At ff_cold, band 0 at
v_i = 2.4 V stopped the same way at 0.17 ns in a ring pair transistor, with a 10 ps step.

The operating points were correct, and both decks ran through with smaller steps (10 ps and 2 ps).
The stall comes from the self-heating node of the npn13G2 model.

The bench caps the step at 10 ps and runs a deck that stalls once more with a 2 ps step. The cells
are unchanged.
