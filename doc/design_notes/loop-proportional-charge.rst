Proportional charge lost in the loop runs
=========================================

What was seen
-------------

With the blocks as revised for the design review, ``python3 benches/loop/loop.py loop --corner tt``
(blocks characterised at tt without the wake run, then ``--blocks``) gave ``locked = 1`` but
``step_error_pct = 65.2``. The settling run fell from the 513 ps step to 304 ps after ten
reference cycles, overshot to -339 ps after about 0.8 us and settled to +57 ps only after 2 us,
while the model, from the same blocks, fell to 82 ps after ten cycles, undershot to -55 ps after
thirty and decayed to -2 ps by the end.

The ten-cycle run of the whole loop showed the cause in v_p. Each cycle, with fb leading by 306 ps,
v_p rose 26 mV above vmid while dn alone was on and fell back to 1 to 3 mV within 0.5 ns, while up
and dn were both on. The mean offset of v_p over the ten cycles was 3.2 mV, against about 40 mV for
552 uA into R_P for 306 ps a cycle, and the error did not shrink (-306 ps first, -310 ps last).
An earlier ten-cycle run at tt, with the first-cut ``level_up`` and ``bias_gen``, gave 12.2 mV,
as expected for its errors, and pulled the error from -281 ps to +54 ps.

Cause
-----

0.1 us settling runs at tt with one block at a time taken back to its earlier version gave these
errors after ten cycles:

==========================  ==========
blocks                      error
==========================  ==========
all as revised              300 ps
earlier ``pump_prop``       302 ps
earlier ``level_up``        -3 ps
==========================  ==========

So the rebuilt ``level_up`` passes the up-to-dn difference of a 0.5 ns error as a small part of
the pump charge that the earlier one passed, while the pumps' DC curves, which the model uses, are
unchanged. The runs did not show whether it shortens the longer pulse or stretches the shorter one.

Fix
---

Open in ``level_up``. The loop runs report the miss as it is: ``model_agreement`` fails on
``step_error_pct`` until the level shifters pass the error, and the slow tail of the settling run
reaches into its static window.
