Tuning gain lost at the top bands
=================================

With the vp and vi pfets at twice the minimum length (10 um by 0.9 um), band 31 moved only 265 MHz
over v_i = 0.9 to 2.4 V at tt, 1.5 band steps, while band 12 tuned by -398 MHz/V. The tail current
of band 31 still changed by 8 % over that range, but the frequency changed by less than 4 %.

The gate of a triode pfet couples its channel charge onto the output node. A lower v_i adds
conductance and also adds capacitance, and at band 31, where the pfet is a small part of the load
conductance, the added capacitance cancels about half of the gain.

The tuning pfets now use the minimum length of 0.45 um at the same W/L, which divides their gate
capacitance for a given conductance by four. Band 31 then spans 490 MHz with the same sizes, and
after the retune about 3.5 steps. Their flicker noise is higher than at 0.9 um, so the
phase-noise bench should check it.
