Wake run stopped on its last step
=================================

The first wake run at tt with a 10 ps step cap stopped at 44 ns, its stop time, with "Timestep
too small; timestep = 1.25e-23". A rerun stopped at 43.9 ns gave the same error at 43.9 ns, with a
different node named.

The stop time fell on a whole number of capped steps, and ngspice was left with a last step far
below its minimum. The same deck with a 6.5 ps cap, where the stop time is not a whole number of
steps, ran through.

The wake run now stops 1.7 ps past the end of its window. The circuit is unchanged.
