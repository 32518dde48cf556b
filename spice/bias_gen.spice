* Bias generator
.subckt bias_gen msel0 msel1 msel2 iprop ist vmid vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* PTAT core
* The core runs at delta-Vbe over rsil, so I·R_P is PTAT and free of rsil's sheet spread and its
* +3100 ppm/K, which nearly cancels the PTAT slope and leaves the current flat over temperature.
* 10 uA unit at Vsg 1.52 V, L 2 um holds the output drift under 0.3 % per volt of Vds
xpcore pgate pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xpshift shift pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* level shift of one Vgs puts xpshift at the Vds of xpcore
xnshift shift shift base vss sg13_hv_nmos w=2u l=2u ng=1
* area ratio 8 for 54 mV of delta-Vbe
xqunit base base vss vss npn13G2 Nx=1
xqwide pgate base degen vss npn13G2 Nx=8
* 5.6 kohm for 10 uA, set by simulation since delta-Vbe runs above Vt ln 8
xrcore degen vss vss rsil w=1u l=812u b=0
* 2 pF to vdd filters the mirror gate and keeps the core loop stable
xcgate vdd pgate cap_cmim w=36.5u l=36.5u

* Start-up
xpsense start pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* about 4 uA pull-down, weaker than the 10 uA sense leg
xnpull start vdd vss vss sg13_hv_nmos w=0.45u l=40u ng=1
xpkick base start vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* Select inverters
xnselect0 mselb0 msel0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect0 mselb0 msel0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnselect1 mselb1 msel1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect1 mselb1 msel1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnselect2 mselb2 msel2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpselect2 mselb2 msel2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* Proportional pump reference
* four fixed units, then binary legs of one, two and four units
xpprop4 iprop pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xpprop1 propleg1 pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xpprop2 propleg2 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xpprop3 propleg4 pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4
* series switches, fully on with the gate at vss and sized with their legs
xsprop1 iprop mselb0 propleg1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xsprop2 iprop mselb1 propleg2 vdd sg13_hv_pmos w=4u l=0.45u ng=2
xsprop3 iprop mselb2 propleg4 vdd sg13_hv_pmos w=8u l=0.45u ng=4

* Integral pump reference
xpst4 ist pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xpst1 stleg1 pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xpst2 stleg2 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xpst3 stleg4 pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xsst1 ist mselb0 stleg1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xsst2 ist mselb1 stleg2 vdd sg13_hv_pmos w=4u l=0.45u ng=2
xsst3 ist mselb2 stleg4 vdd sg13_hv_pmos w=8u l=0.45u ng=4

* vmid divider
* Two diodes in the divider add 2 Vbe, so the follower's Vbe cancels and vmid sits at vdd/2.
* 200 uA keeps the follower's 2 uA base current under 5 mV of error
xrtop vdd followbase vss rsil w=1u l=596u b=0
xqdiode1 followbase followbase diodemid vss npn13G2 Nx=1
xqdiode2 diodemid diodemid dividerlow vss npn13G2 Nx=1
xrbottom dividerlow vss vss rsil w=1u l=596u b=0
* 10 pF puts the divider's pole near 8 MHz, which filters resistor noise and supply ripple
xcbase followbase vss cap_cmim w=81.5u l=81.5u

* vmid follower
* 2 mA pull-down leaves at least 1 mA in the emitter with 1 mA pushed in, so re stays near 26 ohm
* Nx 8 runs 0.25 mA a unit, near the divider diodes' density
xqfollow vdd followbase vmid vss npn13G2 Nx=8
* five units give 50 uA for the sink's diode
xpsink sinkgate pgate vdd vdd sg13_hv_pmos w=10u l=2u ng=5
xnsinkdiode sinkgate sinkgate vss vss sg13_hv_nmos w=10u l=2u ng=1
* 40 fingers of the diode's 10 um give 2 mA
xnsink vmid sinkgate vss vss sg13_hv_nmos w=400u l=2u ng=40

* Wire capacitance
* 2 fF plus 0.1 fF/um over about 300 um of gate bus
cwire_pgate pgate vss 32f
* 2 fF plus 0.1 fF/um over about 200 um to each pump
cwire_iprop iprop vss 22f
cwire_ist ist vss 22f
* 2 fF plus 0.1 fF/um over about 300 um to the loop filter and the pumps
cwire_vmid vmid vss 32f
* 2 fF plus 0.1 fF/um over about 50 um inside the cell
cwire_base base vss 7f
cwire_followbase followbase vss 7f
cwire_sinkgate sinkgate vss 7f
.ends
