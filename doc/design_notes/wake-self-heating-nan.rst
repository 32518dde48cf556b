Wake runs stopped on a self-heating NaN
=======================================

What was seen
-------------

CI on a clean clone of df3c03a gave no model-bench figures at ff_cold. Its wake runs at N = 24
and 32 (phase 0, two compares) stopped at 3.5346 us, just after the dividers' release, with "The
temperature limiting function received NaN" and then "Timestep too small" at ``xdiv2.xqshn``, a
hold device of the second ``cml_div2``'s slave latch. ``make wake`` at tt on the same tree stopped
the same way in its twelve-compare runs at N = 24 and 32, phase 0, at 3.533 us, while its
one-compare runs at the other phases reached their stop. The decks differ only in their stop time,
so the step sequence decides whether a run meets the NaN.

Cause
-----

The kit's npn13G2 model has self-heating on by default, and ngspice's limiting of the model's
temperature node receives a NaN from a failed Newton step, after which every smaller step fails.
What makes the step fail at the release has not been traced. Where the run stops moves with the
deck: with ``cml_div2``'s HBTs at ``selft=0``, the ff_cold N = 32 deck stopped earlier, at 2.233 us
in the power-up, at ``cml_outbuf``'s tail. The kit's maintainers answer the same message with
``selft=0``.

Runs by hand, each a copy of a failed deck with one change (first error at phase 0, from the
saved waveforms):

=====================================================  ==================  ==================
change                                                 ff_cold, N = 24     ff_cold, N = 32
=====================================================  ==================  ==================
none                                                   stops at release    stops at release
``cml_div2`` at ``selft=0``                            -37.9 ps            stops at 2.233 us
``cml_div2`` and ``cml_outbuf`` at ``selft=0``         -38.7 ps            343.1 ps
every HBT at ``selft=0``                               213.3 ps            216.8 ps
=====================================================  ==================  ==================

At tt, N = 24, with twelve compares, ``cml_div2`` at ``selft=0`` gave 360.9 ps, ``cml_div2`` and
``cml_outbuf`` at ``selft=0`` 360.2 ps with no low phase_good sample, and every HBT at ``selft=0``
252.0 ps. With the ring isothermal as well, the first error moves by 109 to 251 ps,
because the ring's self-heating moves its frequency, and the ring table that sets the band and the
v_i preset is measured with it on. The output buffer's self-heating moved the first error at ff_cold,
N = 24 by 0.8 ps.

Fix
---

The wake deck runs the HBTs of ``cml_div2`` and ``cml_outbuf`` at ``selft=0``
(``wake.isothermal``), and the ring, ring_bias and bias_gen with self-heating on. The dividers and
the buffer only load the ring. How far their self-heating moves the first error is not measured,
since the runs with it on stop, and it is listed in ``signoff/pending`` as
``wake_isothermal_loads``. The power figures come from benches that keep self-heating on.
