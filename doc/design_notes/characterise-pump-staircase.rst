Pump curves from the power-up start
===================================

The pump curves were DC sweeps of bias_gen and both pumps, which found their operating point only
with a node shunt and raised gmin. On the power-up start they come from one transient, in which the
pump output is driven through the curve grid while msel and the switch levels step through every M
and state.

What failed
-----------
A ramp of the output over 0.2 to 3.1 V in 0.5 us, up and back down, took 8.5 CPU s at tt, but the
two directions differed by up to 29 % of the current. pump_st's self-tracking followers lag the
output by about 14 ns, and averaging the two directions still left a second-order error of several
percent near the curve's minimum. The idle current, which is picoamperes, read tens of nanoamperes
of the output capacitance's charging current.

Holding each grid point for 80 ns instead, and reading the current at the end of the hold, fixed
the lag but left 20 to 70 nA in the idle current. The output is driven by a voltage source, and the
trapezoidal rule does not damp the current of a capacitor on such a source after a step, so it
alternates from one time point to the next.

Fix
---
The output steps through the grid with 2 ns edges and 80 ns holds, and the deck integrates with
Gear's method. An up or dn current moves by at most 0.3 % (tt and ss_hot) and 0.57 % (ff_cold)
over the last quarter of its hold, which the bench prints and bounds at 1 %. The idle current then
reads 0.01 to 800 pA. The run takes 30 to 37 CPU s a corner (runs by hand at tt, ss_hot and
ff_cold, schematic pumps).

The loop filter and vmid are now measured on one block each, and the pump outputs' capacitance,
which the old deck had in parallel with C_I and C_P, is taken from the charge of each idle step in
the same transient: 63 fF on cpi and 191 fF on v_P at vmid at tt. With it C_P reads 4.303 pF at
tt, as the old deck with both pumps attached read 4.304 pF.
