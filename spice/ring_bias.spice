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
xqrt rtail vtail remit vss npn13G2 Nx=1
xrre remit vss vss rsil w=0.5u l=48.2u

* swing reference
* 8.75 kohm over 73.7 kohm puts vref 0.35 V below vdd at 40 uA
xrs1 vdd vref vss rsil w=0.5u l=637u
xrs2 vref vrefb vss rsil w=0.5u l=5373u
xmrs vrefb en vss vss sg13_hv_nmos w=2u l=0.45u

* amplifier bias
* long pfet and nfet diodes in series give about 4 uA
xmbp abp abp vdd vdd sg13_hv_pmos w=1u l=4u
xmbs abp en abn vss sg13_hv_nmos w=1u l=0.45u
xmbn abn abn vss vss sg13_hv_nmos w=1u l=4u

* error amplifier
* nfet pair at 12 uA, 2x minimum length for flicker noise
xmat atail abn vss vss sg13_hv_nmos w=3u l=4u
xmaa amir vref atail vss sg13_hv_nmos w=20u l=0.9u
xmab aout rep atail vss sg13_hv_nmos w=20u l=0.9u
xmam amir amir vdd vdd sg13_hv_pmos w=20u l=0.9u
xmao aout amir vdd vdd sg13_hv_pmos w=20u l=0.9u
* dominant pole, 3.75 pF to vdd
xcc aout vdd cap_cmim w=50u l=50u

* tail reference
* The master diode runs near an eighth of a ring tail. Its ratio does not matter,
* because the loop sets vtail from the replica.
xmcut drive enb vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xmdrv vtail aout drive vdd sg13_hv_pmos w=100u l=0.45u ng=10
xqm vtail vtail memit vss npn13G2 Nx=1
xrme memit vss vss rsil w=0.5u l=97.8u
* 0.94 pF filters the amplifier noise on its way to the tails
xct vtail vss cap_cmim w=25u l=25u

* stop
xmoff vtail enb vss vss sg13_hv_nmos w=4u l=0.45u

* wire estimates
* 30 um local runs
cwire_rep rep vss 5f
cwire_aout aout vss 5f
cwire_vref vref vss 5f
.ends
