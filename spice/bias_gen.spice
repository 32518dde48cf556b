* Bias generator
.subckt bias_gen msel0 msel1 msel2 iprop ist vmid vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* PTAT core
* delta-Vbe of a 24:1 area ratio over xrcore, 5 uA a branch
xpcore pgate pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xpshift shift pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xnshift shift shift base vss sg13_hv_nmos w=2u l=2u ng=1
* The cascode copies xnshift, so both npn collectors sit near one Vbe, far below BVceo.
xncore pgate shift wide vss sg13_hv_nmos w=2u l=2u ng=1
* The kit draws a 10 % area error for every npn13G2 instance, so both sides are arrays, four
* units against twelve of eight units, to hold delta-Vbe within about 2 %.
xqunit1 base base vss vss npn13G2 Nx=1
xqunit2 base base vss vss npn13G2 Nx=1
xqunit3 base base vss vss npn13G2 Nx=1
xqunit4 base base vss vss npn13G2 Nx=1
xqwide1 wide base degen vss npn13G2 Nx=8
xqwide2 wide base degen vss npn13G2 Nx=8
xqwide3 wide base degen vss npn13G2 Nx=8
xqwide4 wide base degen vss npn13G2 Nx=8
xqwide5 wide base degen vss npn13G2 Nx=8
xqwide6 wide base degen vss npn13G2 Nx=8
xqwide7 wide base degen vss npn13G2 Nx=8
xqwide8 wide base degen vss npn13G2 Nx=8
xqwide9 wide base degen vss npn13G2 Nx=8
xqwide10 wide base degen vss npn13G2 Nx=8
xqwide11 wide base degen vss npn13G2 Nx=8
xqwide12 wide base degen vss npn13G2 Nx=8
xrcore degen vss vss rsil w=0.5u l=1190u b=0
xcgate pgate vdd cap_cmim w=20u l=20u

* Core start-up
* The sense leg carries 10 uA against a pull-down of 0.8 to 2.4 uA, and the inverter turns the
* kick fully off once the core runs, so zero current is no solution of the cell.
xpsense sense pgate vdd vdd sg13_hv_pmos w=8u l=8u ng=2
xnpull sense vdd vss vss sg13_hv_nmos w=0.45u l=100u ng=1
* 0.5 pF holds sense low while vdd ramps, since the pull-down is off below its threshold and the
* sense drain couples to the well at vdd
xcsense sense vss cap_cmim w=18u l=18u
xpkickinv kick sense vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xnkickinv kick sense vss vss sg13_hv_nmos w=1u l=1u ng=1
xnkick pgate kick vss vss sg13_hv_nmos w=0.45u l=2u ng=1

* PTAT voltage
* Four times xrcore drops four delta-Vbe, 0.33 V at 27 C, whatever the sheet resistance. Any
* difference of xpdrop and xnsink lands in the 2.5 uA of xnlevel, so the mirrors are large for
* matching.
xpdrop ptop pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xrdrop ptop pbottom vss rsil w=0.5u l=4760u b=0
xpreturn preturn pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xnreturn preturn preturn vss vss sg13_hv_nmos w=4u l=8u ng=1
xnsink pbottom preturn vss vss sg13_hv_nmos w=4u l=8u ng=1

* Square-law unit
* xnsquare runs four times the current of its twin at 0.33 V more Vgs, so the unit is
* 2 mu Cox (W/L) Vptat^2. It does not follow 1/R of rsil, which R_P needs to offset the ring's gain.
xnsquare punit ptop vss vss sg13_hv_nmos w=4u l=8.85u ng=1
xnlevel pbottom pbottom vss vss sg13_hv_nmos w=4u l=8.85u ng=1
xpquarter pbottom punit vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* 10 uA unit
xpunit punit punit vdd vdd sg13_hv_pmos w=8u l=2u ng=4

* Unit start-up
* The unit line carries every mirror gate and would start from leakage over microseconds, so
* it gets its own kick.
xpsenseunit senseunit punit vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xnpullunit senseunit vdd vss vss sg13_hv_nmos w=0.45u l=100u ng=1
xcsenseunit senseunit vss cap_cmim w=18u l=18u
xpkickunitinv kickunit senseunit vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xnkickunitinv kickunit senseunit vss vss sg13_hv_nmos w=1u l=1u ng=1
xnkickunit punit kickunit vss vss sg13_hv_nmos w=0.45u l=2u ng=1

* Select inverters
xnselect0 mselb0 msel0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect0 mselb0 msel0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnselect1 mselb1 msel1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect1 mselb1 msel1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnselect2 mselb2 msel2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect2 mselb2 msel2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* Proportional pump reference
* four fixed units, then binary legs of one, two and four units
xpprop4 iprop punit vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xpprop1 propleg1 punit vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xpprop2 propleg2 punit vdd vdd sg13_hv_pmos w=16u l=2u ng=8
xpprop3 propleg4 punit vdd vdd sg13_hv_pmos w=32u l=2u ng=16
* series switches, fully on with the gate at vss and sized with their legs
xsprop1 iprop mselb0 propleg1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xsprop2 iprop mselb1 propleg2 vdd sg13_hv_pmos w=4u l=0.45u ng=2
xsprop3 iprop mselb2 propleg4 vdd sg13_hv_pmos w=8u l=0.45u ng=4

* Integral pump reference
xpst4 ist punit vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xpst1 stleg1 punit vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xpst2 stleg2 punit vdd vdd sg13_hv_pmos w=16u l=2u ng=8
xpst3 stleg4 punit vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xsst1 ist mselb0 stleg1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xsst2 ist mselb1 stleg2 vdd sg13_hv_pmos w=4u l=0.45u ng=2
xsst3 ist mselb2 stleg4 vdd sg13_hv_pmos w=8u l=0.45u ng=4

* Buffer bias
xpbias nbias punit vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xnbias nbias nbias vss vss sg13_hv_nmos w=4u l=4u ng=1

* vmid reference
* 2 x 317 kohm and 20 pF put the pole near 55 kHz. The capacitor goes to vdd, so vmid is vdd/2
* at DC and follows vdd at 1 MHz. The resistors sit over an nwell at vdd for the same reason.
xrtop vdd vref vdd rsil w=0.5u l=23000u b=0
xrbottom vref vss vdd rsil w=0.5u l=23000u b=0
xcref1 vref vdd cap_cmim w=57.7u l=57.7u
xcref2 vref vdd cap_cmim w=57.7u l=57.7u
xcref3 vref vdd cap_cmim w=57.7u l=57.7u
xcref4 vref vdd cap_cmim w=57.7u l=57.7u

* Power-up precharge
* The reference's own 3 us time constant would hold vmid near vdd after a supply ramp, so a
* 2 x 10 kohm divider holds vref until 5 uA has filled 2 pF past the inverter threshold,
* about 1 us after the unit line starts.
xptimer timer punit vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xctimer timer vss cap_cmim w=36.5u l=36.5u
xptimerinv charge timer vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xntimerinv charge timer vss vss sg13_hv_nmos w=1u l=1u ng=1
xpchargeinv chargeb charge vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xnchargeinv chargeb charge vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* both switches near 0.4 kohm, so the divider stays at vdd/2
xpfast fasttop chargeb vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4
xrfasttop fasttop fast vss rsil w=0.5u l=725u b=0
xrfastbottom fast fastbottom vss rsil w=0.5u l=725u b=0
xnfast fastbottom charge vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* transmission gate, since an nmos alone at mid-rail is weak with its body effect
xnprecharge fast charge vref vss sg13_hv_nmos w=4u l=0.45u ng=1
xpprecharge fast chargeb vref vdd sg13_hv_pmos w=8u l=0.45u ng=2
* Once the divider is off its tap follows vmid, so it never floats and the off gate holds
* no voltage.
xnfollow fast chargeb vmid vss sg13_hv_nmos w=1u l=0.45u ng=1

* Error amplifier
* nmos pair at 5 uA a side, long for offset, so vmid takes no divider current and no base current
xnpair1 mirror vmid amptail vss sg13_hv_nmos w=10u l=2u ng=2
xnpair2 ampout vref amptail vss sg13_hv_nmos w=10u l=2u ng=2
xptop1 mirror mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xptop2 ampout mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xntail amptail nbias vss vss sg13_hv_nmos w=4u l=4u ng=1
* second stage at 40 uA, eight times the load
xpdrive drive ampout vdd vdd sg13_hv_pmos w=32u l=2u ng=8
* Miller capacitor with a zero-nulling resistor near 1/gm of xpdrive
xrzero ampout compensate vss rsil w=0.5u l=180u b=0
xccomp compensate drive cap_cmim w=36.5u l=36.5u

* Level stack
* two npn13G2 units and a pmos at 40 uA set Vbe + Vsg of the output devices
xqstack drive drive stackmid vss npn13G2 Nx=2
xpstack stackmid followgate followgate stackmid sg13_hv_pmos w=20u l=0.45u ng=2
xnstack followgate nbias vss vss sg13_hv_nmos w=16u l=4u ng=4

* Output stage
* The npn follower sources. Twelve units at the stack's density run 240 uA at rest and up to
* 1.3 mA when vmid sources 1 mA.
* two diodes keep the followers' Vce near 0.8 V, under BVceo
xqdrop1 vdd vdd collector vss npn13G2 Nx=6
xqdrop2 vdd vdd collector vss npn13G2 Nx=6
xqfollow1 collector drive vmid vss npn13G2 Nx=6
xqfollow2 collector drive vmid vss npn13G2 Nx=6
* The flipped follower sinks. xpshunt is held at 40 uA, at the stack's density, and xnshunt
* takes the rest of the follower's current and up to 1.3 mA pushed into vmid.
xpshunt shuntgate followgate vmid vmid sg13_hv_pmos w=20u l=0.45u ng=2
xnshuntbias shuntgate nbias vss vss sg13_hv_nmos w=16u l=4u ng=4
xnshunt vmid shuntgate vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* vmid decoupling
* Six 5.0 pF tiles to vdd take each pulse of the proportional pump, which the followers cannot
* answer within its 0.5 ns. 745 uA for 0.5 ns then moves vmid by about 12 mV. The bottom plates
* sit on vdd, as under C_I, so vmid still follows vdd at the ripple's frequency.
xcvmid1 vmid vdd cap_cmim w=57.7u l=57.7u
xcvmid2 vmid vdd cap_cmim w=57.7u l=57.7u
xcvmid3 vmid vdd cap_cmim w=57.7u l=57.7u
xcvmid4 vmid vdd cap_cmim w=57.7u l=57.7u
xcvmid5 vmid vdd cap_cmim w=57.7u l=57.7u
xcvmid6 vmid vdd cap_cmim w=57.7u l=57.7u

* Wire capacitance
* 2 fF plus 0.1 fF/um over about 300 um of gate bus
cwire_punit punit vss 32f
* 2 fF plus 0.1 fF/um over about 200 um to each pump
cwire_iprop iprop vss 22f
cwire_ist ist vss 22f
* 2 fF plus 0.1 fF/um over about 300 um to the loop filter and the pumps
cwire_vmid vmid vss 32f
* 2 fF plus 0.1 fF/um over about 50 um inside the cell
cwire_pgate pgate vss 7f
cwire_base base vss 7f
cwire_vref vref vss 7f
cwire_drive drive vss 7f
cwire_shuntgate shuntgate vss 7f
.ends
