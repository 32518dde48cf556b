Output buffer duty cycle under mismatch
=======================================

With one Nx=3 device on each side of the pair and one Nx=1 follower per input, ten seeds of the
kit's mismatch models at tt gave a duty cycle at 4.0 GHz of 0.63 % rms from 50 %, worst 48.93 %,
with 50 ps input edges. Splitting them into two follower units and three pair units brought this
to 0.37 % rms, but a sine input like the ring's still spread from 49.06 % to 51.14 % (0.62 % rms),
which leaves little margin inside 48 % to 52 %.

The kit's npn13G2 mismatch model gives every instance a 10 % sigma on its area, whatever its Nx,
so a larger device does not match better. Offsets in the followers and the pair shift the
crossings of the 4.0 GHz input by about a picosecond, and a sine input has the slower slope.

The followers are now three Nx=1 units per input and each side of the pair four Nx=1 units, which
averages the mismatch as an interleaved layout would. The same ten seeds give 49.70 % to 50.18 %
with trapezoid input and 49.50 % to 50.33 % (0.29 % rms) with sine input. The input capacitance
rose from 5.1 fF to 8.9 fF per side.
