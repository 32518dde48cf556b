pump_st and pump_prop: standby with live bias
=============================================

What was seen
-------------
With ``en`` low, the first cut clamped every bias line of both pumps to a rail. The design review
(finding E2) worked out from the line capacitances that ``pump_st`` then needs 0.4 to 0.6 us after
wake to recharge its cascode and source-side lines and ``pump_prop`` about 0.2 us, so the first
comparisons after wake would deliver no current or only one side's. That restart was not
simulated here.

Once the clamps were removed and only the output was gated, the wake transient of the pump bench
showed ``pump_prop`` delivering 525 to 545 uA for 20 to 40 ns after a wake with ``up`` held, against
557 uA in the DC sweep, and 440 uA with ``dn`` held. ``pump_st`` was within 2 %. In the first
version of the transient the current into the held output also rang by +-5 % from one time step
to the next.

Cause
-----
During a one-sided pulse the idle side of the pump runs into the dump node with nothing to take
its current, so the dump goes to a rail within a nanosecond. The idle output stack then loses its
Vds, and the change in gate charge of the 705 um cascode and of the 376 um output mirror kicks
``vp_cas``, ``vn_cas`` and ``ibias`` by 50 to 400 mV, which recover in tens of nanoseconds through
bias diodes of 12 to 60 uA. The first cut had the same kick on every long one-sided pulse in
acquisition, since it did not depend on standby. The ringing was trapezoidal integration on the
current of a held node.

Fix
---
Standby now leaves every bias line running: the reference diode, the cascode lines, the floor and
generator of ``pump_st`` and its followers. ``en`` opens only a pair of output gates in series
with the output switches (``xgate_sink``, ``xgate_source``), so the mirrors keep running into the
dump and the output sees two off devices in series. A pair of always-on devices of the same size
in the dump paths (``xbalance_sink``, ``xbalance_source``) gives the switch nodes the same drop
whichever way they steer. ``pump_prop`` has clamps on its dump (``xclamp_n`` from ``pd``,
``xclamp_p`` from ``vn_cas``) that hold the idle stack in saturation during a one-sided pulse and
are off while both sides run into the dump. ``xclamp_n`` first hung from ``vp_cas``. Once
``bias_gen`` gave 640 uA at ss_hot, that clamp let the dump fall to 0.55 V during a wake with
``dn``, the sink stack lost its Vds, and ``pump_prop`` took 11.3 ns to come within 5 %. From ``pd``,
which sits about 0.6 V higher, and at twice the width, it takes 2.7 ns. ``pump_st`` has no clamps. Its dump follower takes
up to 5 uA either way, so on a one-sided pulse its dump reaches a rail as well, but its current
stays within 5 % from 1.7 ns after wake at every corner. The switch sizes, and so the load on
``level_up``, are unchanged. The wake transient integrates with gear.

The pump bench drives ``en`` and ``up`` (or ``dn``) through 200 ohm with 100 ps edges and times each
pump from ``en`` crossing mid-rail to the last time its current leaves 5 % of the DC sweep's value
at V_min. The standby leakage is the largest current into the output with ``en`` low over 0.9 to
2.4 V, from the DC sweep.

.. list-table::
   :header-rows: 1

   * - corner
     - wake of pump_st, pump_prop
     - standby leakage of pump_st, pump_prop
     - power of pump_st, pump_prop
   * - tt
     - 1.44, 1.06 ns
     - 0.03, 0.32 pA
     - 0.283, 2.188 mW
   * - ss_hot
     - 1.63, 1.69 ns
     - 21, 201 pA
     - 0.283, 2.198 mW
   * - ff_cold
     - 1.18, 0.85 ns
     - 0.5, 5.4 pA
     - 0.292, 2.047 mW
   * - ss_cold
     - 1.65, 1.09 ns
     - below 0.01 pA
     - 0.192, 1.518 mW
   * - ff_hot_low
     - 1.29, 1.32 ns
     - 32, 313 pA
     - 0.357, 2.570 mW
   * - ff_passives_slow
     - 1.23, 0.96 ns
     - 1.3, 12.9 pA
     - 0.323, 2.363 mW
   * - ss_passives_fast
     - 1.56, 1.18 ns
     - below 0.01 pA
     - 0.258, 2.032 mW

Standby power equals the running power, since only the steering changes. At tt and M = 6 it is
within the 0.5 mW and 2.5 mW that the plan gives the two pumps. At 125 C the integral pump leaks
at most 32 pA into ``cpi``, well inside the 5 nA that C_I allows with the loop filter's isolation
gate. The figures are recorded in ``doc/results/pump_<corner>.txt``.
