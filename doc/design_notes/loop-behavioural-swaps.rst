Closing the loop on stand-ins, then on transistors
==================================================

The loop was first closed with every block replaced by the behavioural stand-ins in
``benches/behavioural/stand_ins.spice`` (``make loop-behavioural``), and then the stand-ins were
swapped for transistor blocks. Each run below is the whole-loop bench at tt (then
``benches/loop/loop.py``, now ``benches/loop/whole.py``) with the listed
cells left behavioural.

Ring stand-in as a phase integrator
-----------------------------------
The first ring stand-in integrated its frequency on a 1 nF node and took the sine of that phase.
The operating point found a singular matrix at the phase node, and at 1 us the node would reach
thousands of volts, where the relative tolerance allows several cycles of error. The stand-in is now
XSPICE's controlled square-wave source driven by the tuning law, which keeps its phase exactly.

Control edges collapsing
------------------------
A reset that never releases was written as a PWL corner at 1 s plus 50 ps, which six digits of
print made two equal time points. ngspice warned about non-increasing PWL points. Times are now
printed with ten digits and the unused release sits at 10 us.

Frequency acquisition is slow
-----------------------------
With every block behavioural and v_i preset to vmid, the band left a 50 MHz error and the phase
error peaked near 0.9 ns before decaying with the zero's time constant of about 0.37 us. Lock to
50 ps took 1.07 us, longer than a 1 us run. The bench now presets v_i where the ring's measured
gain puts 3.0 GHz, so the run shows the phase acquisition from 0.5 ns and the transistor loop fits
in 0.6 us. Frequency acquisition from vmid belongs to the model's cold-start case.

Swaps
-----
============================================  =====================================================
transistor blocks                             result
============================================  =====================================================
none                                          locked, settled to 50 ps in 0.12 us, 19 CPU s
bias_gen, loop_filter                         locked (run of 1.5 us from vmid), 705 CPU s
+ pump_st, pump_prop                          operating point failed in the latency run
+ pfd, level_up                               timestep too small at 18 ns on the 1.2 V supply branch
+ dividers                                    operating point failed in the latency run
all (ring, ring_bias, cml_outbuf as well)     see the loop bench record
============================================  =====================================================

The three failures came from stand-ins meeting transistor blocks. An XSPICE bridge drives its
output through an ideal source, and with the pumps, the PFD or the dividers on transistors the
operating point or the first edges did not converge. With every block on transistors the same
steps converged. The bench now retries a failed operating point with a 1e12 ohm node shunt and a
raised gmin, as the block benches of the pumps and bias_gen do.

CPU time
--------
At 6 ps a step the whole loop takes about 17 ms of CPU a step with KLU (22.7 ms with the default
solver), because the 554 PSP MOS devices cost about 11 us each per Newton iteration whether they
switch or not. The kit's OSDI models have no bypass. KLU cut the factor time by two thirds.
