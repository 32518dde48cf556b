cml_to_cmos: clock pulses lost after reset
==========================================

What was seen
-------------
In the divider-chain runs, ``clk4`` starts late after the resets are released. At tt the first
``fb`` edge comes 23 to 26 input cycles after the release from 2.0 to 5.0 GHz, which is the
24 cycles of M = 6 plus the chain latency, so no pulse is lost there. At 7.0 GHz it comes after
38 cycles, so about 11 input cycles (nearly three ``clk4`` pulses) are lost. At ss_hot the loss
starts inside the lock range: at 4.0 GHz the first ``fb`` edge comes after 34 input cycles, about
8 cycles (2 ns) late, while 2.0 and 3.0 GHz lose none. The figures are from the schematic, read
from the ``f<frequency>mhz`` runs of ``benches/divider/chain.py`` at tt and ss_hot.

Cause
-----
In reset the second ``cml_div2`` holds ``outp`` one swing below ``outn``, at its normal levels, so
the coupling capacitors of ``cml_to_cmos`` charge to that difference. Once the divider runs, each
input averages half a swing, and the gates start 82 to 91 mV away from the replica trip point.
That offset decays through the 10 kohm bias resistors with about 1.4 ns at tt and 2 ns at ss_hot,
and the input inverters pass no edge until it falls below roughly the gate swing left at the input
frequency, which is smallest at high frequency and at ss_hot.

Effect and fix
--------------
Band search is not affected, since a few lost pulses move a count over 256 reference cycles by
less than one. The first ``fb`` edge after a wake was, because at ss_hot the lost pulse made it
trail by one clk4 period more than the divider latency. The bias corner cannot rise, because it
must stay below the slowest ``clk4`` (141 MHz at ss_hot). Instead the second ``cml_div2`` now rests
near the middle of its swing in reset: its reset tail pulls both outputs through two diode chains,
and a resistor in the chain on ``outn`` leaves ``outp`` about 40 mV low. The coupling capacitors
then charge with the gates at the trip point, and the first edge of the second stage passes. The
note "Wake first error" gives the runs.
