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

Fourth attempt: the start from zero itself
------------------------------------------

Scratch copies of two failing decks were run by hand with ngspice-45 (not kept): the spur bench's
lock deck at ff_cold (``build/work/spur/ff_cold/lock_0``) with its ``.ic`` and aids taken out and
an ``op`` in place of the transient, and the wake deck at ss_hot from
``python3 benches/wake/wake.py --corner ss_hot`` with its 1 Gohm shunt taken out.

=====================================================================  =============================
spur lock deck, operating point only, changed as follows               result
=====================================================================  =============================
none (ff_cold)                                                          fails; every node NaN after
                                                                        the first Newton iteration
                                                                        (itl1 = 1, no stepping)
tt models at -40 C; ff at 27 C; ff at -40 C and 3.3 or 3.135 V          fails
tt models, 27 C, 3.3 V, 1.2 V (the tt corner)                           fails
KLU; pivrel 1e-2; pivtol 1e-10 with pivrel 1e-1; itl1 = 500             fails
shunt of 1e12 or 1e9 ohm on every node                                  fails
shunt of 1e6 ohm on every node                                          found (not usable: up to
                                                                        3.5 uA a node)
self-heating off on every npn13G2 instance (selft = 0)                  fails, with no NaN report
                                                                        from the thermal node
noopiter; noopiter with gminsteps = 0 (source stepping alone)           fails
ngspice's transient operating point (optran, 3 us of 1 ns steps), with  fails, timestep too small
and without its 1 us supply ramp
.nodeset of every node from a transient from zero with every source     fails, also with source
ramped over 1 us (see below), plain or by source stepping alone         stepping alone
=====================================================================  =============================

A transient from zero (``uic``) in which every independent source rises from 0 V to its value at
t = 0 over 1 us, with a 2 ns step cap as in the start-up bench, ran through in this deck: 4 us in
304 CPU s. In that copy the two clock sources started at 1.5 us, so its end state was not a DC
point, which may be why its seed failed.

=====================================================================  =============================
wake deck at ss_hot, changed as follows                                 result
=====================================================================  =============================
every source ramped from zero over 1 us, 2 ns cap, ``uic``              stops at 587 ns (vdd near
                                                                        1.84 V), timestep too small
                                                                        in ``xpll.xdiv2``
the same over 2 us; the same with a 0.5 ns cap                          stops at 1.13 us; at 590 ns
the same with the idle device of ``cml_div2`` given its emitter on      stops at 587 ns
outn (scratch copy)
the two ``cml_div2`` and ``cml_to_cmos`` alone, same ramp, in reset     runs through 3 us
.nodeset of every node at the ramp's stop, source stepping alone        found at 3.135 V; the wake
(noopiter, gminsteps = 0)                                               run finished (4480 points)
                                                                        with no shunt
the same seed, plain Newton first                                       found after both gmin
                                                                        steppings failed
source stepping alone, no seed (also with 100 steps)                    fails
=====================================================================  =============================

What this shows
~~~~~~~~~~~~~~~

The zero start of these decks is ill-conditioned at every process and temperature, the tt corner
included: the ff_cold lock deck without its preset and shunt fails just the same with the tt models,
27 C and the tt supplies, while the bench's own tt deck (another band and preset, with its 1e12 ohm
shunt) solved in CI. It is not the self-heating network, since the deck fails without it, and no
solver setting short of a 1e6 ohm shunt (which would load every node with microamperes) gets
through. A supply ramp from zero gets much further than any DC method.

Fifth attempt: a seed from a power-up run
-----------------------------------------

Why the ramp stopped
~~~~~~~~~~~~~~~~~~~~

In the ss_hot wake deck's ramp, the nodes that moved in the last steps before the stop were the
``mid``, ``m2`` and ``o1`` nodes of the nine ``level_up`` cells whose input is low (band0, band2,
band3, msel0, msel2, ring_en, pump_en, vint_force, div_rst_n), all at once: ``node_a`` of each had
stayed low until then, because with vdd_logic at 0.67 V the input inverter's ``inb`` does not yet
open ``xhold_c``, so ``node_c`` is not pulled down and the keeper ``xkeep_a`` is off. When it opens,
all nine latches flip together and ``div_rst_h`` with them. With the logic supply and the controls
ramped over the first 0.5 us and vdd over the next 1 us, as a chip whose core supply comes up first,
the same deck ran through 3.5 us in 30 CPU s. On the chip the order of the supplies is the
integrator's; the power-up run only seeds the solver.

``python/errclk/start.py`` runs a deck that way from zero (every top-level source rising to its
value at t = 0, ``uic``, 2 ns step cap, 3.5 us), seeds the deck's operating point with a ``.nodeset``
of every node at the end, and lets ngspice's own sequence solve it.

=====================================================  ==============================================
deck, corner                                           operating point from the power-up seed
=====================================================  ==============================================
wake run, ss_hot                                       found, run finished (``wake.py``, 260 CPU s
                                                       for the bench)
wake run, ff_cold                                      found with Newton's method alone; with source
                                                       stepping alone it failed
wake run, tt                                           fails (the zero start solves it)
wake band runs (four rings), tt and ff_cold            fails with source stepping alone
whole-loop deck of ``make loop``, ff_cold              the power-up run ran (39 CPU s; without a kick
                                                       the ring does not start), the operating point
                                                       failed by every sequence
spur lock deck, ff_cold                                fails
settling deck, ss_hot                                  power-up run stopped by hand after 16 CPU
                                                       minutes: the stand-in oscillator keeps making
                                                       fb edges through the ramp
=====================================================  ==============================================

What was kept
~~~~~~~~~~~~~

* The wake bench's transient decks try the zero start, the seeds at 3.3 V and 3.6 V, and then the
  power-up seed before the 1 Gohm shunt (``python/errclk/wake.py``, ``run``). Run by hand
  (``python3 benches/wake/wake.py --corner C``) with the wake deck taken straight from its power-up
  seed, the ss_hot bench finished with every other deck from the zero start (restart and first
  error in ``doc/results/model_ss_hot.txt``), and the ff_cold bench with the 3.6 V seed for the
  band-run trio, whose zero start failed. A bench run that needed a seed prints the failures before
  it, so sign-off voids it.
* The wake band runs carry the partial seeds of the characterised ring runs (tail, replica and ring
  nodes). With them the two-ring search deck at ff_cold solved from zero; the four-ring trio did not.
* The ring runs of the ring fit (``python/errclk/characterise.py``) were held to 5 ps instead of
  10 ps. At 10 ps the band 0 runs at ff_cold stalled just after the kick (timestep too small in
  ``cml_outbuf``'s tail) on their first attempt; at 5 ps every run of the fit passed first time at
  tt, ss_hot and ff_cold (scratch runs of ``measure_ring``, 86, 252 and 89 CPU s). But in CI on
  0b30288 the fit at 5 ps moved the tt lock point to v_i 1.5585 V, and the loop bench's settling
  run found no operating point from there, from zero or from either supply seed (the tt settling
  deck solves from 1.570 V and fails from 1.560 V in ``loop-operating-point-corners.rst``), so the cap went
  back to 10 ps.

Sixth attempt: the preset moved by a fraction of a millivolt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tt settling deck of the loop bench (blocks of the 5 ps fit, read with ``--blocks``) failed from
its fitted preset of 1.55519 V, as in CI on 0b30288. Copies of that deck cut to a 10 ps transient
were solved at presets 0.1 mV apart. From 1.5551 to 1.5562 V the operating point was found at 5 of
12 presets (1.5551, 1.5552, 1.5555, 1.5556 and 1.5558 V), with no pattern, and from 1.55519 V it
failed while 1.5552 V passed. A ``.nodeset`` of the solution at 1.570 V did not rescue 1.5552 V in
that seeded copy, and the solver settings ``gminsteps`` 50 and 200 made every preset fail, while
``srcsteps=50`` changed nothing. Convergence from the zero start is therefore a matter of the
Newton path rather than of the operating point.

A second scan of 15 presets drawn at random between 1.545 and 1.565 V solved 7. The bench's first
moves of whole tenths of a millivolt (1.55529, 1.55509 V and so on) all failed, as did every other
preset tried whose last digit was 9, so the moves were given odd sizes. The loop decks now try the
preset moved by +0.13, -0.13, +0.27, -0.27, +0.41, -0.41, +0.55 and -0.55 mV before the supply
seeds (``python/errclk/settling.py``, ``run_aided``), and write the move into the deck that ran. The
first of them, 1.55532 V, solves the deck above. Half a millivolt of v_i moves the ring by well
under a megahertz, which the loop removes in its first cycles.

In the same loop bench run by hand, the tt settling run then started from 1.55532 V and locked
(offset -1.9 ps, 670 CPU s). The ten-cycle deck that followed failed from its preset of 1.55376 V
and from the moves of +0.13 and -0.13 mV; a failed start of that deck costs about 50 CPU s, so it
tries only the first three moves (the run was stopped during the third). Whether the tt ten-cycle
run starts therefore still depends on where the ring fit puts its preset.

Moves of this kind did not help the ff_cold ten-cycle deck: the fitted preset, seven moves of whole
tenths of a millivolt and the eight odd moves above all failed (scratch copies, 10 ps transient). Its first failed Newton step names the noise node of
a PSP pfet (``xpll.xpump_prop.xgate_source``) as singular. In the kit's PSP 103 source the induced
gate noise gives that node a conductance of g_ideal / (lc^-2 m_ig), which falls towards zero as
the inversion charge of a device in deep cut-off does, so every pfet that is off at the start of
Newton's method leaves a node with almost no DC path. This is a likely reason why only a shunt of
1e6 ohm, large enough to hold those nodes, solved the zero start. It was not tested further, since
the models are the kit's.

Attempts recorded
~~~~~~~~~~~~~~~~~

1. Node shunt and gmin aids after a failed zero start (``loop-operating-point-corners.rst``, Fix).
2. A ``.nodeset`` from the same deck solved at 3.3 V or 3.6 V (``loop-operating-point-corners.rst``,
   ten-cycle deck, Fix).
3. ``level_up`` rebuilt so that ``node_b`` never floats with the input high (``level_up`` notes);
   the first part of this note records what it left.
4. The zero start itself: solver settings and ngspice's transient operating point (fourth attempt).
5. A seed from a power-up run of each deck (fifth attempt).
6. The preset moved by up to 0.55 mV (sixth attempt), kept for the loop decks.

No start found so far serves every deck at every corner. The rows that need the loop, wake and spur
decks at ss_hot and ff_cold (``lock_corners``, ``static_phase_error``, ``model_agreement``,
``reference_spur`` and the model rows) stay in ``signoff/pending`` with their best figures.

Resolution
~~~~~~~~~~
The seeds, retries and moved presets above were all removed. Every deck of more than one block now
starts by the power-up from zero of ``python/errclk/start.py`` (``one-start.rst``), which needs no
operating point, and the nodes that floated were given defined states in the cells
(``defined-states.rst``).
