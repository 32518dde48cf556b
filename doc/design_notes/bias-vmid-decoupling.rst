bias_gen: vmid took the proportional pump's pulses
==================================================

What was seen
-------------
Every UP or DN pulse of ``pump_prop`` returns up to 745 uA through R_P into ``vmid``, whose only
local capacitance was wiring and the bottom plate of C_P, about 32 fF. The follower buffer of
``bias_gen`` cannot answer within a 0.5 ns pulse, so ``vmid`` moved from 1.59 to 1.88 V at tt and
rang for about 1 ns, and ``v_p`` followed it.

Fix
---
``bias_gen`` now carries six 5.0 pF cap_cmim tiles from ``vmid`` to ``vdd`` (``xcvmid1`` to
``xcvmid6``). A pulse of 745 uA for 0.5 ns then moves ``vmid`` by about 12 mV. The bottom plates sit
on ``vdd``, so ``vmid`` still follows ``vdd`` above the reference pole.

The load makes the buffer's output impedance resonate between 47 and 106 MHz, where it peaks at
130 to 230 ohm. Below 10 MHz it stays under 66 ohm in every case, and a 1 mA step settles to 1 mV
within 30 to 170 ns with no ringing left after it. A series resistor to damp the resonance would
cost more on each pump pulse than the peak does.

Figures
-------
The impedance comes from ``bias_gen`` alone, driving the pumps' reference diodes, in an AC
analysis at its operating point. The pulses and steps come from ``bias_gen`` with both pumps
enabled and idle and the loop filter forcing ``vi`` to ``vmid``, from the power-up start, with a
bench current out of ``vmid`` (``benches/bias/vmid_impedance.py``, schematic). Pulses are 745 uA
for 0.5 ns with 50 ps edges, and steps are 1 mA with 100 ps edges.

.. list-table::
   :header-rows: 1

   * - corner
     - impedance at 10 MHz, no load, 1 mA out, 1 mA in
     - impedance peak, no load
     - largest pulse move
     - 1 mA step, largest peak and slowest settling
   * - tt
     - 14.4, 37.5, 5.7 ohm
     - 156 ohm at 56 MHz
     - 11.4 mV
     - 57.7 mV, 120 ns
   * - ss_hot
     - 20.7, 65.3, 8.6 ohm
     - 205 ohm at 47 MHz
     - 10.6 mV
     - 79.8 mV, 171 ns
   * - ff_cold
     - 14.0, 25.4, 5.1 ohm
     - 132 ohm at 60 MHz
     - 12.4 mV
     - 56.4 mV, 104 ns

At the four crossings the impedance at 10 MHz stays below 48 ohm, the peak between 137 and
197 ohm, and the largest pulse move below 12.7 mV. The full figures are recorded in
``doc/results/vmid_impedance_<corner>.txt``.
