Temperature of the held ring
============================

The held ring deck of the jitter estimate holds ``ring_osc`` at 8 phases of its cycle and runs
``.noise`` at each. Its operating points are DC solutions, so anything that the deck leaves free
settles to the held phase as if that phase lasted for ever.

What failed
-----------
In the model bench at ss_hot (band 16), the operating point of the fourth phase failed in every
method that ngspice tries: dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point. The log began with "The temperature limiting function received NaN"
from the npn13G2 self-heating model, and the run spent 223 CPU s before the bench stopped. The
other seven phases had solved, but each only after gmin stepping.

Cause
-----
The deck left the thermal node of every HBT free, so each device took the temperature of the held
phase's power. The NaN came from that thermal node during the Newton iterations, and no
fallback recovered from it. The free node was also wrong for the noise. An Nx=1 device has a
thermal time constant of about 5 ns (rth of 11 kK/W, cth of 0.43 pF), some 15 periods at
3.0 GHz, so in the running ring every HBT stays at a temperature averaged over many cycles. The
phase-3 operating point at ss_hot solved when the thermal nodes were held at 2 K, and also with
self-heating switched off. Both were runs by hand on that phase alone.

Fix
---
The kicked run saves the thermal node of every HBT in the ring. The held deck places each ring
HBT as the kit's ``npn13G2_5t``, whose fifth terminal is that node. It holds the node at the
device's mean rise over the cycle that the held levels come from, the same for all 8 phases.

At ss_hot all 16 operating points then solved, and the held deck took 12.7 CPU s. The rises at ss_hot
were 2.0 K for the tail devices and 0.65 K for the switching pairs in that cycle. The ring is
still warming there, and the rises reached 4.05 K and 1.33 K by the end of the kicked run. At the
seven phases that had solved before, the noise spectra into s1p and into s1p - s1n agreed with the
old deck within 2 % of their power density from 1 kHz to 1 GHz (the same kicked run). At tt and
ff_cold every operating point solved at the first attempt, as before, and the spectra moved by at
most 2.9 % and 3.9 %. These runs were made by hand with ``benches/noise/noise.py --blocks`` on
the extracted ring, and they are the runs in the Results section of "Jitter estimate".

What remains
------------
At ss_hot each operating point still solves only after ngspice's dynamic gmin stepping, which
the deck does not ask for. The cause lies with the device, not with the deck. A single npn13G2
(Nx=1) with every terminal held at 0 V does not converge in plain Newton iterations at tt and 27 C.
With its base at 0.894 V and a 200 ohm emitter resistor, it converged up to 110 C and failed from
118 C. These runs were made by hand with ngspice 45.
