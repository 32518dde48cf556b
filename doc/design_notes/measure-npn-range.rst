Collector current range of the npn13G2 table
============================================

The npn13G2 table sweeps VBE at VCE = 1 V and then picks the VBE of each collector current from
10 uA to 10 mA. At tt the first sweep to VBE = 1.2 V reached only 9.97 mA, and a sweep to 1.4 V
showed the current levelling off at 11.1 mA near VBE = 1.33 V and then falling. At ss_hot it stops
at 8.8 mA.

With Nx = 1 at these currents the emitter and base resistances take most of the extra VBE, and
self-heating and quasi-saturation at VCE = 1 V stop the current rising. fT has already fallen from
its peak of about 346 GHz (tt, near 2.5 mA) to 6 GHz at 10 mA there, so the top of the range is of
no use for sizing.

The sweep now ends at VBE = 1.3 V, is cut at the first point where the current stops rising, and
the table stops at the highest current reached. The script prints that current when it falls short
of 10 mA, as it does at ss_hot.
