tspc_divm and the chain at the drawn ring's top band
====================================================

What was seen
-------------
The tspc and divider benches used to check at a clk frequency from a table of three corner
names. They now take it from a ring run at the corner, the extracted ring at bands 16 and 31 from
the power-up, with v_i and v_p at vmid, plus 10 %. At tt band 31 runs 8.576 GHz and band 16
4.973 GHz, so the check is 2.360 GHz of clk. tspc_divm divides correctly only to 2.328 GHz at
msel 2 there, msel 0 reads a ratio of 4.066, and msel 2 and 3 give their first fb edge one clk
edge late. The chain check at 9.434 GHz miscounts in ``fb`` and ``fb2``, while both cml_div2
stages and cml_to_cmos count. At ss_cold band 31 runs 8.198 GHz, the check is 2.260 GHz, and
tspc_divm reaches only 1.609 GHz: every code counts wrong and none of the three recovery cases
returns to its cycle at that frequency. In the chain at 9.02 GHz, clk4 never rose after the
resets were released. Elsewhere every code counts:

=================  ====  ==============  ===============  ==================
corner             band  band frequency  check, clk       tspc_divm limit
=================  ====  ==============  ===============  ==================
ss_hot             31    5.162 GHz       1.420 GHz        1.641 GHz
ff_cold            16    8.163 GHz       2.250 GHz        3.172 GHz
ff_hot_low         31    8.021 GHz       2.210 GHz        2.516 GHz
ff_passives_slow   31    8.404 GHz       2.320 GHz        2.828 GHz
ss_passives_fast   31    5.001 GHz       1.380 GHz        1.891 GHz
=================  ====  ==============  ===============  ==================

The divider check bench counts in every stage at ff_hot_low,
ff_passives_slow and ss_passives_fast. The figures are from the tspc and divider benches on
the schematic blocks with the extracted ring_osc.

Cause
-----
The check takes band 31 whenever 0.8 of band 16 stays below 4.0 GHz, the allowance for a drawn
ring that runs slower than its schematic. At tt band 16 is 4.973 GHz, so 0.8 of it is 3.98 GHz
and the check moves to band 31. The extracted ring's band 31 runs at 0.977 of its schematic and
above the 7.64 GHz that tspc_divm was sized for at tt. At ss_cold tspc_divm's feedback path is
slower than at tt, as at ss_hot (see the note on its feedback path).

Fix
---
Open. Either tspc_divm must divide to 2.36 GHz at tt and 2.26 GHz at ss_cold (a look-ahead flop
for the tap logic, as that note proposes), or the rule for the highest band that band search can
visit must be settled for the extracted ring, on which the 0.8 allowance counts the drawn ring's
slowdown a second time. The benches keep the rule as it stands and fail.
