Frequency points of the npn13G2 AC run
======================================

The npn13G2 AC run asked for ``ac lin 2 1e8 1e9`` to get 100 MHz and 1 GHz, and the raw file held a
single point, so reading the second point failed.

ngspice-45 wrote a single point for this two-point linear sweep.

The run now uses ``ac dec 1 1e8 1e9``, which gives exactly 100 MHz and 1 GHz, and the script picks
each point by its frequency and stops if either one is missing.
