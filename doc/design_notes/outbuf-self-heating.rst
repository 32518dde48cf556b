Output buffer duty cycle after an unbalanced start
==================================================

The first bench drove ``cml_outbuf`` from pulse sources that start at one level. At 4.0 GHz at tt
the duty cycle crept from 49.2 % in the first cycle to 49.8 % after 5.5 ns, and the bench reported
49.70 %.

The DC operating point puts the whole tail current through one side of the pair, so that side
starts hot. The kit's npn13G2 model includes self-heating with a thermal time constant of several
nanoseconds, and the two sides' Vbe only converge as their temperatures do.

The bench now starts both inputs balanced at mid-swing, so both sides start at the same
temperature and the duty cycle reads 50.00 % from the second cycle. A real clock started from
rest shows the same settling of a few nanoseconds, which you should allow for before you measure
the duty cycle on the whole loop.
