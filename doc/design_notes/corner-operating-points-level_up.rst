Operating points at the corners after the level_up revision
===========================================================

What was seen
-------------

After ``level_up`` was rebuilt to pass the up-to-dn width difference
(``loop-proportional-charge.rst``), the CI run of sign-off on 38a3d88 gave these results:

* ss_hot, ``model`` bench: the transistor wake run found no operating point from the zero start,
  nor from seeds solved at 3.3 V and 3.6 V, so the bench stopped. With the earlier ``level_up``
  the same run had solved from the zero start (restart 3.39 ns).
* ss_hot, ``loop`` bench: the settling run found no operating point, and ngspice aborted the run
  seeded from 3.3 V.
* ff_cold, ``loop`` bench: the settling run solved and locked (4.3 ps), but the ten-cycle run found
  no operating point from any start. With the earlier ``level_up`` it solved from the 3.3 V seed.
* ff_cold, ``spur`` bench: the lock deck found no operating point with gmin 1e-10 or from either
  seed.
* ff_cold, ``model`` bench: the run finished, but its output held the ngspice failure of a first
  ring run at band 0 (v_i 2.08 V, time step too small in the output buffer's tail), which the retry
  passed, and of the wake run's zero start, which the 3.6 V seed passed. Sign-off voids a run whose
  output holds such a line, so none of its rows got a value.

By hand, ``make loop CORNER=ss_hot`` and ``CORNER=ff_cold`` (the whole transistor loop) failed the
same way (``doc/results/loop_ss_hot.txt``, ``loop_ff_cold.txt``).

Cause
-----

Not found. In every failing deck the first Newton steps give a NaN in the npn13G2 self-heating
model, after which gmin and source stepping fail. A single ``ring_bias`` fails plain Newton at
ff_cold, and a single ``level_up`` with its input at 1.14 V needs gmin stepping at ss_hot, so the
failures follow which blocks share the deck rather than one faulty node. A full set of
``.nodeset`` values from a 600 ns supply ramp let the ff_cold wake run solve, but the same start
failed at tt, so it was not kept.

Fix
---

Open. The decks retry from a seed solved at another supply, which changes no element. The rows
that these benches feed stay in ``signoff/pending`` with their recorded figures.
