CPU time of the loop runs
=========================

What was seen
-------------

The loop bench must cost at most 900 CPU s a corner, its characterisation included. The first runs
below used the same interim inputs at every corner: the band and a two-point v_i preset from ring
runs, the zero from the plan (0.42 MHz at tt and ff_cold, 0.26 MHz at ss_hot) and a divider
latency of 0.25 ns. They are schematic runs with one ngspice thread, made while the machine carried
a load average of 7 to 13 on its 8 cores.

==========  ================  =============  =============  ================
corner      settling length   settling CPU   ten-cycle CPU  ten-cycle length
==========  ================  =============  =============  ================
tt          1.97 us           525 s          418 s          103 ns
ss_hot      3.14 us           947 s          484 s          103 ns
ff_cold     1.97 us           779 s          no operating   103 ns
                                             point
==========  ================  =============  =============  ================

On the power-up start, with the blocks as revised for the design review, the settling run took
727 CPU s at tt and 928 CPU s at ss_hot, and the ten-cycle run 478 CPU s at tt and 621 CPU s at
ff_cold.

Cause
-----

The settling run needs five time constants of the zero, 1.9 us at tt and 3.1 us at ss_hot. Each
reference cycle costs about 230 time points at about 5 Newton iterations. The edges of the
reference, fb, the PFD and the pumps set the step for most of the cycle, and the 200 ps cap sets
it for the rest.

The settling deck's power-up alone (to 16 ns into the sequence) took 183 CPU s at tt. The stand-in
ran at its preset frequency through the 3.5 us power-up, so that its phase at the start of the
sequence is known, and its fb clocked the PFD's flip-flops about 870 times while they were held in
reset. The chip's dividers are in reset through the power-up, so fb does not move there.

Any XSPICE code model makes ngspice lower trtol from 7 to 1 for the whole transient ("Reducing
trtol to 1 for xspice 'A' devices" in every settling log). That is the doubling of time points
that the note on the settling run's stand-in records for a deck with a code model.

The ten-cycle run holds every block of the loop. Its step is held to 6.5 ps, 50 steps a ring
period as in the ring runs that preset v_i, so its 103 ns sequence takes about 15800 steps of about
30 ms each. The sequence starts 27 ns before the first compared reference edge, because the
dividers leave reset 10 ns after the ring starts and the reference is placed from the second fb
edge after that.

Attempts
--------

1. Settling run, step cap: over the first 0.1 us at tt, caps of 50, 200 and 400 ps took 13494,
   12146 and 11642 Newton iterations. The three error traces agreed within 2.4 ps. 200 ps is kept.
2. Settling run, a stand-in without code models (a B-source phase integrator): half the
   iterations, but the solver stepped over the fb edges and the error trace lost tens of
   picoseconds at random, so it was not taken.
3. Settling run, ``reltol=2e-3``: 20 % fewer iterations, and the error trace moved by 1.5 ps within
   ten cycles of the step. Not taken.
4. Settling run, fb held low by a gate in the stand-in until the sequence starts, with ``d_osc``
   keeping its phase. Over 30 cycles after the step at tt (band 9, the same preset in each run)
   the run took 76.0 CPU s against 228.6 s, and the two error traces
   agreed within 1.1 ps. The power-up then takes about 10 CPU s. Taken.
5. Settling run, ``set xtrtol=7`` on top of 4, which gives the deck ngspice's default trtol: 49.6
   CPU s for the same 30 cycles, but the error trace moved by up to 6 ps from the run at trtol = 1.
   The whole tt settling deck rerun this way took 303 CPU s against 570 s, and its static offset
   came out at +1.7 ps against -6.5 ps, with steps of up to 16 ps between successive pairs where
   the run at trtol = 1 moves by under 1 ps. Not taken.

Fix
---

Attempt 4 is in ``benches/behavioural/stand_ins.spice``. ``make loop-runs`` then took these CPU
seconds on this machine, beside five other simulations. The characterisation changed between the
tt run and the other two.

===================  ======  ======  =======
part                 tt      ss_hot  ff_cold
===================  ======  ======  =======
characterisation     489     181     203
preset rings         73      74      113
ten-cycle run        496     490     706
settling run         570     1049    323
whole bench          1629    1795    1345
===================  ======  ======  =======

The settling run at ss_hot is 3.5 us long (zero 0.225 MHz) and costs about 2.3 CPU s a reference
cycle, as at tt. The bench still costs more than 900 CPU s a corner. The settling run's length
follows from the zero, the ten-cycle run's from ten reference cycles at 50 steps a ring period, and
the characterisation belongs to the model bench's ring table. The figure stays open with the times
above.

Characterisation and presets
----------------------------

The loop bench reads its blocks at N = 24 alone, but it measured the pump curves at every M and
paid a power-up of its own for the preset pair. The model bench's wake run also ran band decks of
its own at ss_hot. Three cuts were tried:

1. The pumps at M = 6 alone (``characterise.LoopBlocks``): 10.5 CPU s at tt against 46 s. The
   curves at M = 6 agree with those of the model bench's sweep through M = 4 to 8 to within 1e-8
   of their value, and the model's lock point is the same (v_i 1.7667 V). Taken.
2. The preset pair as a last stepped deck of the N = 24 ring table, 0.1 V either side of the
   table's lock point in v_i and of vmid in v_p, in place of the preset deck (22.5 CPU s against
   73 s at tt). The stepped deck holds v_p at the characterised vmid (1.6500 V) with a bench
   source, while the preset deck reaches it through the loop filter's reset gate at 1.6549 V, near
   vmid in the settling run (1.653 to 1.654 V). The preset v_i moved from 1.7518 to 1.7532 V, the
   settling run's initial error from 507.2 to 515.3 ps and ``step_error_pct`` from 4.51 to 5.86,
   with the static offset within 0.02 ps. Not taken, because it changes the figure.
3. At ss_hot the table does not hold band 15 at vmid, so the wake run in the model bench ran two
   band decks of its own (154 CPU s). It now takes the band that the table's search leaves at
   N = 24, the same band 16, and runs no band deck when a table is given. Taken, although K_I comes
   from the table's law (-449 against -534 MHz/V) and the first error moved from 2475 to 2504 ps.

With cuts 1 and 3, ``make loop-runs CORNER=tt`` took 1058 CPU s against 1629 s: characterisation
107 s (489 s), of which the ring table's 4 decks took 69 s, preset rings 60 s (73 s), ten-cycle run
437 s (496 s) and settling run 455 s (570 s). The two long runs are the same decks as before, so
their share of the saving comes from a lighter load on the machine. The ten-cycle errors moved by
no more than 0.85 ps and the static offset by 0.06 ps. ``step_error_pct`` came out at 4.51 against
4.34 %, and the earlier run was on a tree whose blocks gave a zero of 0.429 MHz against 0.471 MHz
now. ``make model CORNER=ss_hot`` took 938 CPU s, with a wake part of 220 s against 312 s, under a
load that made the same reset pulse deck 28 % slower.
