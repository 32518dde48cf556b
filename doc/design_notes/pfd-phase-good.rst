pfd: phase-good thresholds over the corners
===========================================

What was seen
-------------
The first chains, three ``sg13g2_dlygate4sd3_1`` on the reference and one on ``dn_pulse``, cleared
``phase_good`` at these errors (the pfd bench's threshold runs, schematic, not recorded).

==========  ====================  =====================
corner      fb lagging            fb leading
==========  ====================  =====================
tt          0.495 ns              0.775 ns
ss_hot      0.705 ns              1.085 ns
ff_cold     0.355 ns              0.565 ns
ss_cold     0.385 ns              0.965 ns
ff_hot_low  0.645 ns              0.785 ns
==========  ====================  =====================

Cause
-----
Every delay in both thresholds is a kit logic cell, and they all move by about 1.9 times from
ff_cold to ss_hot, which is nearly the whole window of 0.5 ns to 1 ns. The lag threshold is the
delayed reference less the time from fb to the end of ``up_pulse`` (a flop, the a21oi, the buffer
and the and2). At ss_cold the flop and the a21oi slow down by 1.36 times against 1.11 for the
delay cells, whose middle stages are 0.5 um long, so the lag threshold falls there while the lead
threshold rises.

Fix
---
Each chain was set so that its threshold sits near 0.5 ns at ff_cold and under 1 ns at ss_hot.
The reference chain is now three ``dlygate4sd3``, one ``dlygate4sd1`` and a ``buf_1``, and the
``dn_pulse`` chain one ``dlygate4sd2`` and two ``buf_1``. The recorded thresholds are in
``doc/results/pfd_<corner>.txt`` (``phase_good_lag_ns``, ``phase_good_lead_ns``).

Both phase-good flops clear from ``rst``, so ``phase_good`` is set while the pfd is held in reset
and has a single operating point.
