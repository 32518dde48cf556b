Slow start of ring_bias
=======================

A transient at tt with band 10 and en stepped high at 0.2 ns, through 100 ohm with a 50 ps edge,
left vtail at 0 V and the ring stopped for the whole 30 ns that en was high. The wake sequence
needs the ring running within 4 reference cycles, 32 ns.

While en was low the first ``ring_bias`` switched its whole loop off, and the mirror pulled the
amplifier output to vdd. After en rose, only the 12 uA of the amplifier tail discharged the
3.75 pF dominant-pole capacitor, at about 3 mV/ns, so the drive pfet needed some hundreds of
nanoseconds to turn on.

Fix
---

The replica loop now stays biased while en is low. Only the ring's tail line is cut from the
loop's own tail node by a series nfet and pulled to vss, so the replica, the amplifier and its
capacitor hold their running state through standby. Two more changes were needed before the ring
restarted cleanly in every band. Both were found with scratch transients of ``ring_bias``,
``ring_osc`` and its loads, with en stepped through 1 kohm, which were not kept.

1. With the switch alone, band 0 at tt took 47 ns to settle within 10 % of its swing, which
   overshot to twice its final value. Closing the switch drew about 130 fC from the tail node into
   the ring's tail line, an 89 mV dip, and the ring's tails then pushed their reversed base current
   (``ring_bias-tail-switch.rst``) into the 1.6 kohm master diode. An Nx=2 emitter follower now
   drives the tail node at about 100 uA, which holds it within a few mV through both.
2. The replica loop had 34 to 40 degrees of phase margin in band 0 (``ring_bias-band0-margin.rst``).
   A zero resistor in series with the compensation capacitor raised it above 64 degrees.

Results
-------

The replica loop's margins come from ``benches/ring/stability.py`` and the restart from the wake
run, ``benches/wake/wake.py``, which wakes the whole loop on transistors from standby
(``doc/results/ring_stability_<corner>.txt`` and ``doc/results/wake_<corner>.txt``, schematic).
The restart counts from ``ring_en`` at its level shifter's input to the ring's differential swing
staying within 10 % of its running value.

=========  ===================  =========================  ===============  =====================
corner     phase margin, band   crossover, band 0 / 31     gain margin      restart, 3.0 GHz band
           0 / 16 / 31 (deg)    (MHz)                      (dB, least)
=========  ===================  =========================  ===============  =====================
tt         67.8 / 93.7 / 94.2   52.7 / 14.0                20.1             see wake_tt.txt
ss_hot     72.9 / 92.8 / 93.5   26.7 / 6.9                 20.0             see wake_ss_hot.txt
ff_cold    64.2 / 92.7 / 93.7   83.3 / 23.0                20.6             see wake_ff_cold.txt
=========  ===================  =========================  ===============  =====================

The DC loop gain is 42 to 55 dB, so the swing is set within 0.8 %. ``ring_bias`` draws 401 uA at
3.0 GHz at tt (1.32 mW against its 2 mW budget) and 425 uA in standby, and 788 uA in band 31
(operating points, scratch decks).
