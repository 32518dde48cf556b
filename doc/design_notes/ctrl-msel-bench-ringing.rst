msel run: the bias_gen references
=================================

The first transistor run of the msel check stepped all five codes through one transient. It read
53 uA on ``iprop`` and ``ist`` for msel 2 and 71.5 uA for msel 3, against 60 uA and 70 uA, while
codes 0, 1 and 4 read within 0.1 %.

The currents alternated between two values from one time step to the next (52.7 and 67.3 uA at
msel 2, every 10 ns), which is trapezoidal ringing of the integration after the sharp code step
from ``level_up``. The mean of the two is the reference. The bias bench does not see it because its
msel sources ramp over 0.2 us. Gear integration would damp the ringing but stopped with a time step
too small in the bias core during the supply ramp, and with a later cut of ``pump_st`` the stepped
run stopped with a time step too small in the vmid follower at the step from msel 3 to msel 4.

The run now powers up once for each code, with the code held from the start through ``level_up``,
and starts with ``uic`` from zero, as the chip does, so it needs no operating point. Each reference
is the mean over 0.2 us ending 3.7 us after the supply ramp. Every code then reads within 0.2 % of
M x 10 uA (``doc/results/msel_tt.txt``). The check no longer covers a code change while the bias
runs.
