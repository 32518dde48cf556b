Power-up start: a preset that never let go
==========================================

What was seen
-------------
The ten-cycle deck at ff_cold stopped 88.9 ns into its sequence (3.5889 us of the run) with
"Timestep too small" at a divider HBT. Its v_i, preset to 1.65 V, had fallen from the start of the
sequence, slowly at first and then faster: 0.91 V at 30 ns, below zero at 34 ns and -7.9 V when the
run stopped. The wake deck at tt showed the same fall (v_i at -4.7 V after 44 ns), although it ran
to its stop.

Cause
-----
The preset source of the power-up start scales its pull by ``pwl(time, ...)`` in a B-source, and
ngspice carries a B-source pwl on past its last point with its last slope. The factor that should
have stayed at zero after the release went negative and kept growing, so the bench source became a
negative conductance on v_i and c_pi that pushed them away from the preset, with a growing gain.

Fix
---
The release now ends in a flat segment one second long, so the factor stays at zero for the whole
run. With that, the ten-cycle deck at ff_cold runs to its stop, and v_i holds its preset through the
start of the sequence.
