CPU time of the loop runs
=========================

What was seen
-------------

The aim is about 6 CPU minutes for the settling run and 5 for the ten-cycle run at each corner.
The first runs below used the same interim inputs at every corner: the band and a two-point v_i preset
from ring runs, the zero from the plan (0.42 MHz at tt and ff_cold, 0.26 MHz at ss_hot) and a
divider latency of 0.25 ns. They are schematic runs with one ngspice thread, made while the
machine carried a load average of 7 to 13 on its 8 cores.

==========  ================  =============  =============  ================
corner      settling length   settling CPU   ten-cycle CPU  ten-cycle length
==========  ================  =============  =============  ================
tt          1.97 us           525 s          418 s          103 ns
ss_hot      3.14 us           947 s          484 s          103 ns
ff_cold     1.97 us           779 s          no operating   103 ns
                                             point
==========  ================  =============  =============  ================

With the blocks as revised for the design review, ``python3 benches/loop/loop.py loop --corner tt``
took 1142 s for a settling run of 2.04 us (zero 0.409 MHz from the model) and 670 s for the
ten-cycle run. Outside the PFD's kit cells, the settling deck's devices grew from 129 to 205
(``bias_gen`` from 34 to 86, each ``level_up`` from 10 to 22), and the PFD gained its phase-good
flip-flops and delay cells.

Cause
-----

The settling run needs five time constants of the zero, 1.9 us at tt and 3.1 us at ss_hot, and
each reference cycle costs about 200 time points at about 4 Newton iterations of roughly 300 MOS
and HBT devices. Half of those time points come from the presence of XSPICE code models in the
deck (``doc/design_notes/loop-settling-stand-in.rst``). The ten-cycle run holds every block of the
loop, and with the step capped at 6.5 ps for 50 steps a ring period, 103 ns take about 15800 steps
of about 26 ms each.

Attempts
--------

1. Settling run, step cap: over the first 0.1 us at tt, caps of 50, 200 and 400 ps took 13494,
   12146 and 11642 Newton iterations, because the edges of the PFD and the pumps set the step for
   most of each cycle. The three error traces agreed within 2.4 ps. 200 ps is kept.
2. Settling run, a stand-in without code models (a B-source phase integrator): half the
   iterations, but the solver stepped over the fb edges and the error trace lost tens of
   picoseconds at random, so it was not taken.
3. Settling run, ``reltol=2e-3``: 20 % fewer iterations, and the error trace moved by 1.5 ps within
   ten cycles of the step. Not taken, because the static phase error is read to a picosecond.

The ten-cycle run keeps its 6.5 ps cap. At that step the trapezoidal rule already slows a 3.0 GHz
ring by about 0.1 % ((omega h)^2 / 12, about 10 ps a reference cycle), and a longer step would
add to the drift that the run's first error has to stand out from.

Both runs stay over their aims. The settling run's length follows from the zero and the ten-cycle
run's from the whole deck, so the figure stays open with the best times above.
