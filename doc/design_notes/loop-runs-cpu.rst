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
