* Ring replica bias
.subckt ring_bias bandb0 bandb1 bandb2 bandb3 bandb4 vi vp en vtail vdd vss
* MOS junction areas come from w and ng, so as, ad, ps and pd are left unset.

* enable inverter
xmenp enb en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.45u

* replica load
* every load device of ring_osc at a quarter of its conductance
xrrf vdd rep vss rsil w=0.5u l=1601.6u
xms0 leg0 bandb0 vdd vdd sg13_hv_pmos w=0.48u l=0.9u
xrl0 leg0 rep vss rsil w=0.5u l=435.8u
xms1 leg1 bandb1 vdd vdd sg13_hv_pmos w=0.48u l=0.45u
xrl1 leg1 rep vss rsil w=0.5u l=217.3u
xms2 leg2 bandb2 vdd vdd sg13_hv_pmos w=5u l=0.45u
xrl2 leg2 rep vss rsil w=0.5u l=436.3u
xms3 leg3 bandb3 vdd vdd sg13_hv_pmos w=10u l=0.45u
xrl3 leg3 rep vss rsil w=0.5u l=217.5u
xms4 leg4 bandb4 vdd vdd sg13_hv_pmos w=20u l=0.45u
xrl4 leg4 rep vss rsil w=0.5u l=108.1u
xmrp rep vp vdd vdd sg13_hv_pmos w=0.625u l=0.45u
xmri rep vi vdd vdd sg13_hv_pmos w=1.25u l=0.45u

* replica half-stage
* base at vdd, the high input level of a ring stage
xqrep rep vdd rtail vss npn13G2 Nx=1
xqrt rtail vrep remit vss npn13G2 Nx=1
xrre remit vss vss rsil w=0.5u l=48.2u
* The ring tails run above BVceo and push about 20 uA of avalanche current out of their bases,
* which drops across the tail switch. This always-on switch, a twelfth of it, carries the
* replica's own share and gives the replica base the same drop.
xmdum vset vdd vrep vss sg13_hv_nmos w=3u l=0.45u

* swing reference
* 8.75 kohm over 73.7 kohm puts vref 0.35 V below vdd at 40 uA
xrs1 vdd vref vss rsil w=0.5u l=637u
xrs2 vref vss vss rsil w=0.5u l=5373u

* amplifier bias
* long pfet and nfet diodes in series give about 4 uA
xmbp abn abn vdd vdd sg13_hv_pmos w=1u l=4u
xmbn abn abn vss vss sg13_hv_nmos w=1u l=4u

* error amplifier
* nfet pair at 12 uA, 2x minimum length for flicker noise
xmat atail abn vss vss sg13_hv_nmos w=3u l=4u
xmaa amir vref atail vss sg13_hv_nmos w=20u l=0.9u
xmab aout rep atail vss sg13_hv_nmos w=20u l=0.9u
xmam amir amir vdd vdd sg13_hv_pmos w=20u l=0.9u
xmao aout amir vdd vdd sg13_hv_pmos w=20u l=0.9u
* 3.75 pF to vdd is the dominant pole. The 0.6 kohm zero resistor cancels the replica node's
* pole, which in band 0 falls near the crossover.
xrz aout czero vss rsil w=1u l=85u
xcc czero vdd cap_cmim w=50u l=50u

* tail drive
* The pfet feeds two diodes and a scaled tail resistor, so vd tracks a ring tail plus one Vbe.
* 40u keeps aout at least 0.4 V above the amplifier tail at ss_cold in band 31.
xmdrv vd aout vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xqd2 vd vd dmid vss npn13G2 Nx=1
xqd1 dmid dmid demit vss npn13G2 Nx=1
xrd demit vss vss rsil w=0.5u l=170u

* tail follower
* About 100 uA in an Nx=2 follower holds vset within a few mV when the ring's tails are switched
* on and their base current reverses, so the loop sees almost no step on wake.
xqf vdd vd vset vss npn13G2 Nx=2
xrf vset vss vss rsil w=0.5u l=580u
* 0.94 pF filters the follower and amplifier noise on its way to the tails
xct vset vss cap_cmim w=25u l=25u

* tail switch
* The replica loop stays biased while en is low, and only the ring's tail line is cut and pulled
* to vss. 36u keeps the drop of the ring's reversed base current near 1 mV.
xmpass vset en vtail vss sg13_hv_nmos w=36u l=0.45u ng=4
xmoff vtail enb vss vss sg13_hv_nmos w=4u l=0.45u

* wire estimates
* 30 um local runs
cwire_rep rep vss 5f
cwire_aout aout vss 5f
cwire_vref vref vss 5f
cwire_vd vd vss 5f
cwire_vset vset vss 5f
.ends
