Loop operating point at the corners
===================================

What was seen
-------------
``signoff sim signoff/errclk.toml loop --corner ff_cold`` needed a node shunt of 1e12 ohm and a
gmin of 1e-10 before the operating point of any ring run converged. The latency run of the whole
loop then failed all three tries with "Transient op failed, timestep too small", so the bench
stopped before the loop run. At ss_hot the whole loop needed the same aids. At tt no aid was needed.

Cause
-----
The same trouble is recorded in the notes of ``bias_gen`` and the pumps: with both pumps on its
outputs, the self-biased core of ``bias_gen`` has a second, zero-current solution that the solver
approaches, and gmin and source stepping do not lead it out. The fast corner makes it worse.

Fix
---
Not fixed yet. The bench retries with the aids above and fails plainly when they do not help, so
lock_corners and static_phase_error stand open at ff_cold. The planned cure is in the circuit: a
start-up path in ``bias_gen`` that forces current until the core conducts, so that only one
solution exists, or a supply-ramp start of the loop run.
