Control-block times after the power-up
======================================

What was seen
-------------

On the power-up start the behavioural ten-cycle run ended at 3.59656 us, before the end of its
window at 3.5965650 us, and the check that the run covers its window failed.

Cause
-----

The control block stops the run with ``stop when time > $&run_end``. A ``$&`` substitution writes
the value with six significant digits whatever ``numdgt`` is set to, which is 10 ps at 3.5 us, where
it was 0.01 ps at the 30 ns of the earlier start. The reference and PFD reset waveforms were set the
same way. A ``meas`` result is also rounded, to seven digits (1 ps there).

Fix
---

The new reference and PFD reset waveforms are built as vectors with ``let`` and set with
``alter @source[pulse] = vector``, which keeps every time at full precision. The stop carries a
20 ps margin past the window's end. The 1 ps of the measured fb edge is left, since the first error
is taken from the run's own edges.
