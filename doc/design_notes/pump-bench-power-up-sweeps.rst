Pump bench: sweeps of out after the power-up
============================================

What was seen
-------------
The pump bench took its curves from DC sweeps of out, each seeded by ``.nodeset`` from a supply
ramp, and its standby sweep found no operating point at ss_cold. With the power-up start the
sweeps became one transient, in which out ramps up and back down in each state. At 0.5 us a ramp
the mean of the two ramps read pump_st's minimum as 31.33 uA at tt against 30.41 uA from the DC
sweeps, and the two ramps differed by 9.6 % of the mean current. Integrated with gear, the same
deck stopped at ss_hot at 2.12 us, just after vdd is up, with "Timestep too small" in bias_gen's
xqfollow2 after "The temperature limiting function received NaN". The wake and lock deck stopped
there too, in xqstack.

Cause
-----
pump_st's followers charge the large gates of its mirrors, so its current lags out. Away from the
minimum the mean of the two ramps cancels the lag, but the minimum is sharply curved, and a lag
there raises the mean of both ramps. The error falls with the square of the ramp rate (mismatch
0.433 % at 4 us a ramp, 0.368 % at 8 us, 0.358 % at 12 us, 0.348 % at 24 us, against 0.345 % from
DC). The ramp ends add an error of their own, because the rising ramp starts settled while the
falling one arrives lagging. The gear stop comes as the power-up's step cap rises from 2 ns to
10 ns, and trap passes the same point at every corner and crossing. Plain trap rings from point to
point in the current into a held node, which hides a leakage of picoamperes.

Fix
---
Out ramps over 0.8 to 2.5 V in 12 us each way, 0.1 V past both ends of the 0.9 to 2.4 V grid, with
a 20 ns step cap. The tt figures then agree with the DC sweeps (mismatch 0.357 % against 0.345 %,
V_min 1.6437 V, boost 2.138, i_min 30.42 uA against 30.41 uA), and the bench prints the worst
half-difference of the ramps as ``sweep_lag_pct``. Idle and standby are swept the same way for the
supply figures, and the standby leakage is read at the end of 1.5 us holds of out at 0.9, 1.65
and 2.4 V, since the current into a disabled pump takes about a microsecond to settle after a step. Both decks integrate with trap at ``xmu=0.4``, which damps the ringing. The lock
charges move by up to 0.2 fC with the integration method (0.25 fC at tt with gear, 0.20 fC at
``xmu=0.4``). At ss_cold the standby sweep now runs, and pump_st sits at 19.1 uA at its minimum at
M = 6, because bias_gen gives 39.9 uA on ``ist`` there, as the start-up bench also reads.
