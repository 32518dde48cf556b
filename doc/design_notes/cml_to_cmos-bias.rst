cml_to_cmos: bias resistor skewed the duty cycle
================================================

The first cut biased each input inverter through a transmission-gate pseudo-resistor from its
own output. With 0.75 GHz at the input (3.0 GHz at the ring) the duty cycle of ``out`` was 55 %.
Biasing from a trip-point replica through the same pseudo-resistors (0.15 um by 2 um) gave 47 %
at 0.75 GHz, and at 1.875 GHz the gate sat 49 mV above the replica, the duty cycle fell to 30 %
and the output showed extra edges.

Near 0.6 V both gates of the transmission gate are barely above threshold, so its resistance is
in the megohms and strongly nonlinear. It rectified the input swing and settled far slower than
the run.

Each gate is now biased from the replica through a 10 kOhm rsil, which sets the coupling corner
near 110 MHz. The gate then sits within 0.2 mV of the replica and the duty cycle is 49.0 % at
0.75 GHz and 46.8 % at 1.875 GHz at tt.
