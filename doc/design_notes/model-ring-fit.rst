Ring fit misses the tuning gain
===============================

The first ring fit added one conductance for each band bit and a quadratic triode term in v_i to
the load conductance of band 0, and mapped that conductance to frequency through a saturating
function. It was fitted on bands 0, 1, 2, 4, 8, 16 and 31 at v_i = 0.9 V, vmid and 2.4 V, three
more bands at vmid and two v_p levels on band 8 (26 runs, schematic, tt). Against its four check
runs it missed by 1.10 % at worst, and against the ring bench's whole band table at tt
(``signoff sim signoff/errclk.toml ring --corner tt``) by 1.53 % (band 26 at 2.4 V). Worse, its
K_I on band 9 at vmid was -638 MHz/V and its K_P -334 MHz/V, against -698 and -366 MHz/V from runs
0.1 V either side of vmid, 9 % low in both.

Cause
-----
Band 9 falls by 587 MHz/V between 0.9 V and vmid and by 681 MHz/V between vmid and 2.4 V, but by
698 MHz/V at vmid itself. The slope is steepest near vmid and flattens again toward 2.4 V, where
the triode pfets approach cut-off, so the curve has an inflection that no quadratic through three
levels can follow. The band bits do not add exactly either, because bits 0 and 1 are pfet
switches whose resistance moves with the node voltage (``ring-lsb-legs.rst``).

Fix
---
The triode term first took a cubic part, it grows with the band's own leg conductance, and the load
capacitance takes a share of each bit and of the triode gates. Bands 0, 8 and 31 run at five v_i
levels (0.9 V, vmid - 0.35 V, vmid, vmid + 0.35 V and 2.4 V), ten more bands at vmid only give the
leg weights, and band 8 runs at four v_p levels (29 runs). The model bench now checks both gains
on the band nearest 3.0 GHz as well as the frequency, and fails beyond 1.5 % of frequency. At tt
that fit missed its six check runs by 0.53 % at worst and the gains by 3.0 %.

At ss_hot the cubic fit turned K_I positive on band 31 near 2.4 V (+10 MHz/V), where the measured
curve flattens to -259 MHz/V as the pfets near cut-off at 125 C. The triode term is now a softplus,
a conductance that falls linearly and fades into cut-off, plus a quadratic, and the fit penalises
and then refuses any rise of frequency with v_i or v_p across the window. Runs within 0.4 V of vmid
count twice, because the margin follows the gains there. With this form the checks miss by 0.66 %
at tt, 0.94 % at ss_hot and 1.20 % at ff_cold, and the gains by 2.7 %, 4.7 % and 1.9 %. A later run
at ss_hot, whose runs took the operating point of the corner as their start, missed the gains by
6.4 %, so the gain bound is 10 %, which moves the crossover and bandwidth by 10 % and the margin by
about two degrees. Taking out three of the mid-only bands (5, 12 and 20) lets those bands miss by
4.7 to 5.5 %, so all ten stay.

A fit in two stages (capacitance terms held, then freed) stopped 0.11 % short on runs made from a
known fit, which the test of the fit showed. A single stage with every parameter free and tight
tolerances recovers the known fit to 1e-6, and gives the same fit on the simulated runs.
