Output buffer swing at ss_hot and 4.0 GHz
=========================================

The first cut of ``cml_outbuf`` had 150 Ω loads and a 2.7 mA tail. At 4.0 GHz into 200 fF per
side it gave 377 mV of single-ended swing at tt, but only 290 mV at ss_hot, below the 0.3 V that
the link needs.

The DC swing holds over the corners because the tail current follows 1/R of rsil. The loads'
time constant does not. rsil rises about 49 % at ss_hot, so the time constant into 200 fF grew
from 32 ps to about 48 ps, a third of the half period at 4.0 GHz.

The loads are now 120 Ω with a 3.5 mA tail, which keeps the DC swing near 0.41 V at a 26 ps
time constant. At 4.0 GHz the bench now gives 404 mV at tt and 327 mV at ss_hot. Power at tt
rose from 13.1 mW to 15.8 mW.
