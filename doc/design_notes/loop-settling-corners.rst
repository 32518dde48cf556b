Settling run unlocked at ss_hot and ff_cold
===========================================

What was seen
-------------

``python3 benches/loop/loop.py loop --corner C`` (schematic, settling run on the behavioural
oscillator and dividers) left ``settling_locked = 0`` at both corners.

=======  ==========  ===========  ===========  =================================================
corner   zero (MHz)  run (us)     offset (ps)  error trace
=======  ==========  ===========  ===========  =================================================
ss_hot   0.242       3.36         +344         +513 ps, down to -699 ps at 1.2 us, back through
                                               zero at 2.4 us to +483 ps, +335 ps at the end
ff_cold  0.876       0.99         -96          +513 ps, down to -290 ps at 0.54 us, then back
                                               toward zero at about 6 ps a cycle to the end
=======  ==========  ===========  ===========  =================================================

At ff_cold the trace is still moving when the ten static pairs are taken, because the transistor
loop settles more slowly than the five zero time constants that set the run's length
(``step_error_pct = 54.6`` against the model). At ss_hot the error swings by more than a nanosecond
and has not settled after 14 zero time constants.

In every pump pulse ``vmid`` leaves its DC value by far more than its 1 MHz impedance suggests.
Over the first 0.1 us of the same settling deck (ss_hot inputs, with the header of each corner)
``vmid`` spans 1.59 to 1.88 V at tt, 1.48 to 1.84 V at ss_hot and 1.69 to 1.84 V at ff_cold, and it
rings for about a nanosecond after each pulse. ``vp`` follows ``vmid``, so the proportional path
sees these steps on top of its own pulse.

Cause
-----

Not proven. ``vmid`` carries only its 32 fF of wire and the bottom plate of C_P, so the charge of a
proportional pulse (about 130 fC for 430 uA over 300 ps) must come from the output stage of
``bias_gen`` within the pulse, and its sink side answers slowly. The bounce also appears at tt,
where the loop locked with a static error of 57 ps, so it is a property of ``bias_gen`` at every
corner rather than of one corner. Whether it alone explains the unlocked runs was not tested.

Fix
---

Open. A decoupling capacitance on ``vmid`` of some tens of pF (split between vdd and vss, so that
``vmid`` keeps following vdd/2), or a faster sink in the output stage, would hold ``vmid`` within a
few mV of a pulse. Either change needs the start-up, vmid and loop benches rerun at every corner.
