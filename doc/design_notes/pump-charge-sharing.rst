pump_st and pump_prop: charge sharing at the pulse start
========================================================

What was seen
-------------
A transient at tt with 250 ps up and down pulses at 125 MHz, driven through 200 ohm, moved C_I
(20 pF) by 0.31 mV a cycle, a net 6 fC against the 15 fC of one pulse. Each pulse start pushed
about 60 fC into the output.

The lock transient of the pump bench later held the output at fixed voltages instead (250 ps
pulses on ``up`` and ``dn`` together, 100 ps edges through 200 ohm, net charge over 8 cycles). Run
by hand on the first-cut netlists with ``en`` held high, it gave for ``pump_st``:

=========  ==========
out        net charge
=========  ==========
1.35 V     +6.5 fC
1.56 V     +2.3 fC
1.65 V     +0.3 fC
1.95 V     -6.7 fC
=========  ==========

and -9.9 fC a cycle for ``pump_prop`` at 1.65 V. The output gates added for standby doubled the
figure of ``pump_prop`` to -20.7 fC.

Cause
-----
The shared dump node floated to 2.68 V, where the sink's dump switch runs as a follower. The sink
and source switch nodes then sat 0.3 V and 1.1 V above the output and emptied into it at each
pulse start.

With the dump held, each switch node still moves between its dump-side and its output-side
voltage at every pulse, and the charge for that move comes from the output. The net charge is
then about -(C_sink_top + C_source_top)(v_out - v_dump), about -22 fC/V in ``pump_st``, and the
dump holders sat at a fixed 1.6 to 1.7 V while the lock point can lie 0.3 V either side of V_min.
At the halved current that asks up to 170 ps of static phase offset of the loop. The output gates
added a drop on the output side only, which moved the switch nodes further.

Fix
---
A pair of long diodes holds the dump node of ``pump_prop`` near 1.65 V, as before. In ``pump_st``
the dump now follows the output. An nfet follower (``xdump_n``) shifts the output down by one Vgs,
and a matched nfet diode (``xdump_diode``) from the dump to the same source node shifts it back
up. Both carry 5 uA and share their source, so their body effect cancels as well, and the dump
sits within a few mV of the output at any lock point. The diode also takes up to 5 uA of idle
difference between sink and source. A first try with a pfet follower for the upward shift
tracked with a gain of about 0.8 only, because of the body effect of the nfet, and left +1.1 fC
and -0.8 fC at 0.3 V either side of V_min at tt.

In both pumps, always-on devices in the dump paths match the drop of the output gates, which
took ``pump_prop`` back from -20.7 fC to -10.5 fC at 1.65 V. The output cascodes of ``pump_st``
were cut to a quarter of their width (and the generator cascodes with them, to keep the ratio),
which lowers the switch-node capacitance. The switches themselves are unchanged. The pump bench
now gives for ``pump_st``:

.. list-table::
   :header-rows: 1

   * - corner
     - at V_min - 0.3 V
     - at V_min
     - at V_min + 0.3 V
     - worst charge over current
   * - tt
     - 0.46 fC
     - 0.23 fC
     - 0.27 fC
     - 11.4 ps
   * - ss_hot
     - 0.89 fC
     - 0.33 fC
     - 0.06 fC
     - 23.8 ps
   * - ff_cold
     - 0.08 fC
     - 0.17 fC
     - 0.28 fC
     - 5.3 ps
   * - ss_cold
     - 0.73 fC
     - 0.38 fC
     - 0.35 fC
     - 32.3 ps
   * - ff_hot_low
     - 0.53 fC
     - 0.13 fC
     - -0.15 fC
     - 9.9 ps
   * - ff_passives_slow
     - 0.18 fC
     - 0.16 fC
     - 0.23 fC
     - 4.4 ps
   * - ss_passives_fast
     - 0.66 fC
     - 0.34 fC
     - 0.33 fC
     - 20.5 ps

What remains is a positive charge of 0.1 to 0.4 fC at V_min, from the switches' own charge and
timing, and a rise below V_min, whose cause was not traced. It asks
at most 32 ps (ss_cold) of static phase offset of the loop, within the 50 ps design target but
not negligible beside it. Five mismatch samples run by hand at tt
(``python3 benches/pump/pump.py --corner tt --seed N --transients`` with N = 3, 8, 15, 16 and 19)
gave at most 20.4 ps.

``pump_prop`` gives -9.0 fC a cycle at V_min at tt, -9.8 fC at ss_hot, -7.7 fC at ff_cold and
-6.7 to -10.3 fC at the crossings. The figure depends on the drive. The same transient run by
hand at 1.65 V gave -10.5 fC with the bench's edges, -5.8 fC with 50 ps edges, -19.3 fC with
200 ps edges, and -5.7 fC for 500 ps pulses with 100 ps edges. Its charge returns to vmid through
R_P, so it shifts v_p by q f_ref R_P, about 2.5 mV, which the integral path takes up, and sets no
static phase offset. The charge of ``pump_st`` does, as q / I_I. The pump bench prints
``charge_st_fc``, ``charge_st_low_fc``, ``charge_st_high_fc``, ``charge_prop_fc`` and
``charge_offset_ps``, the worst of q / I_I over the three output voltages. All of these come from
ideal 100 ps edges through 200 ohm, not from ``level_up``.
