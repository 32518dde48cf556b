Ring without node capacitors
============================

The first ring had no capacitor on its stage outputs. At tt and v_i = 1.65 V it ran at 13.5 GHz in
band 12 and 20.7 GHz in band 31, and band 0 was already at 2.26 GHz. The swing was only about
0.13 V, because the stages could not settle within a period.

The only capacitance on each output was the junctions of the pair, the band switches and the rsil
legs, which is far below what a 170 MHz band step at about 1.2 mA a stage needs.

Each output now has a cap_cmim to vdd (8 um square, 96 fF), which together with the legs and
wiring sets the band grid. Band 31 then runs at 7.6 GHz and band 0 at 1.0 GHz.
