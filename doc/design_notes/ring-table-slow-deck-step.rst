Ring table decks of the slowest bands stopped by the solver
===========================================================

The first ring table at tt stopped in its deck of band 0 at v_i = 2.4 V and at vmid. The deck ran
at an 18 ps step, a fiftieth of the period of its fastest ring, and stopped 0.47 ns after the
tails were enabled with "Timestep too small" in cml_outbuf's tail HBT. The ten decks before it,
at 2.5 to 9 ps, ran through. With the step held to 10 ps the tt table ran through, but at ff_cold
the deck of bands 0 and 1 at v_i = 2.4 V stopped the same way 3.0 ns after the enable, in band 1's
cml_outbuf tail. That deck ran through at 5 ps.

The stall comes from the npn13G2 self-heating node at long steps, as in the ring bench. The ring
decks of ``python/errclk/ring_runs.py`` now hold the step to 5 ps however slow their rings are.
The cells are unchanged.
