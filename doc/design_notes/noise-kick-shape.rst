Kick shape of the impulse-sensitivity run
=========================================

The first kicked-ring runs (schematic, ss_hot, band 18 at v_i = 1.471 V, ``python/errclk/noise.py``
driven by hand from the model bench's blocks) injected each charge as a 4 ps trapezoid with 1 ps
edges from a PWL current source. Each double kick follows a small kick at the same phase, so the two
should give one ISF. They did not. With 0.4 and 0.8 fC the pairs differed by up to 9 % of the ISF's
rms, and with 0.2 and 0.4 fC by up to 24 %, so the error grew as the kicks shrank.

A second try with Gaussian pulses of 2 ps sigma removed that error, but with the step at 40 a
period (8.3 ps) it gave an ISF of about half the rms of the run at 50 steps a period.

Cause
-----
Every corner of a PWL source is a breakpoint. ngspice shortens the step at each one and lets it
grow back over the next steps, and the trapezoidal rule's phase error for the ring depends on the
step. Each kick therefore moved the ring's numerical phase by about 2 mrad (about 100 fs) whatever
its charge. The double kick halves that offset per coulomb, so the pair disagreed by an amount
inversely proportional to the charge.

A Gaussian that is narrower than the step is sampled at one or two points, and the charge that the
integration delivers depends on where the steps fall, so the run at 40 steps a period under-counted
the charge.

Fix
---
The kicks are Gaussian pulses from a B source, with sigma of 0.04 of a period (13 ps at 3.0 GHz),
about 1.6 steps at 40 steps a period. They set no breakpoints and are sampled finely enough to
deliver their charge, while 0.04 of a period still resolves the ISF (the fundamental is attenuated
by 3 %). The same ss_hot case then gives an ISF rms of 0.0253 rad/fC at 40 steps a period and
0.0257 rad/fC at 80, 1.3 % apart, with the double kicks within 6.6 % and 3.2 % of the rms. The run
keeps 40 steps a period, which holds it to 34 to 58 CPU s in the recorded runs of the three
corners (``doc/results/noise_<corner>.txt``).

Linearity check
---------------
The first linearity check took the worst difference of a double kick from its small partner,
over the ISF's rms, and allowed 10 %. With the Gaussian pulses at 40 steps a period it read 4.7 to
8.6 % over the three corners (``benches/noise/noise.py``, schematic), close to its bound. The
differences had no common sign, and in the ss_hot case they fell from 6.6 % to 3.2 % at 80 steps a
period, so they were the numerical noise of single kicks and not the kicks' nonlinearity.

The check now fits one ratio of the double kicks' ISF to their partners' and allows 5 % from 1,
which the recorded runs meet within 1.4 %, and it bounds the scatter about that ratio separately
at 10 % of the ISF's rms, which they meet at 2.3 to 4.8 %.
