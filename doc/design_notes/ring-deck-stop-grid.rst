Ring deck failed at its own stop
================================

What was seen
-------------

``benches/wake/wake.py --corner ff_cold --divides 16,32`` on d0ba513 stopped in the band pick at
N = 16: the deck of three rings and their gain rings ("band pick, trio1") ended with "Timestep too
small; time = 3.50735e-06, timestep = 1.25e-20: trouble with node vbr2_4#branch", a band source of
its third ring. Its raw file held every point up to the stop, 3.5073475 us.

Cause
-----

The deck's step cap was 5 ps and its stop 7.3475 ns after the start of its sequence, 1469.5 steps.
ngspice reached the stop to within a rounding error and then tried to cover the remainder with a
step of 1.25e-20 s, which it refuses.

Fix
---

``ring_runs.window`` rounds the stop up to a whole number of steps, at most one step later. The
same deck with its stop at 7.35 ns, run by hand, ended without an error. The drawn ring's bench, the
divider bench's top-band rings, the wake bench's band picks and the loop bench's preset rings take
their stop from there; the stepped decks of the ring table keep their own schedule.
