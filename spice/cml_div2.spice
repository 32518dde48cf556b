* HBT CML divide-by-2
.subckt cml_div2 inp inn rst_n rest outp outn vdd vdd_logic vss
* Junction areas of the MOS devices come from w and ng (as, ad, ps, pd left unset).

* bias reference
* 50 uA into the diode, so each Nx=1 tail mirrors it 9:1 through the emitter resistors
xrref vdd vbias vss rsil w=0.5u l=78.5u b=39
xqref vbias vbias eref vss npn13G2 Nx=1
xreref eref vss vss rsil w=0.5u l=76u b=5
* decoupling keeps the tails' clock-rate base currents off vbias
xcbias vbias vss cap_cmim w=20u l=20u

* clock level shift
* 0.13 mA followers drop the clock one Vbe so the clock pair stays out of saturation
xqefp vdd inp clkp vss npn13G2 Nx=1
xqefn vdd inn clkn vss npn13G2 Nx=1
* A diode above each follower tail keeps its Vce near 1.2 V, below BVceo, because at 2 V
* avalanche reversed its base current and pulled vbias with the clock.
xqefpd clkp clkp efpc vss npn13G2 Nx=1
xqefnd clkn clkn efnc vss npn13G2 Nx=1
xqefpt efpc vbias efp vss npn13G2 Nx=1
xqefnt efnc vbias efn vss npn13G2 Nx=1
xrefp efp vss vss rsil w=0.5u l=160u
xrefn efn vss vss rsil w=0.5u l=160u

* master latch, transparent while clkp is high
* 0.45 mA tail, fT near 240 GHz at Nx=1
xqmt mtail vbias memit vss npn13G2 Nx=1
xrme memit mswitch vss rsil w=1u l=49u
* The tail switches take the 1.2 V reset directly, so no level shifter delays the release.
* Their drains sit below vbias less a Vbe, under 0.45 V at every corner.
xmme mswitch rst_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmmb mswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u
xqmck mtrack clkp mtail vss npn13G2 Nx=1
xqmckb mhold clkn mtail vss npn13G2 Nx=1
xqmdp mn outn mtrack vss npn13G2 Nx=1
xqmdn mp outp mtrack vss npn13G2 Nx=1
xqmhp mn mp mhold vss npn13G2 Nx=1
xqmhn mp mn mhold vss npn13G2 Nx=1
* 780 ohm for 0.35 V at 0.45 mA
xrmp vdd mp vss rsil w=0.5u l=55u
xrmn vdd mn vss rsil w=0.5u l=55u

* slave latch, transparent while clkn is high
xqst stail vbias semit vss npn13G2 Nx=1
xrse semit sswitch vss rsil w=1u l=49u
xmse sswitch rst_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* xmsb and xmmb bleed 2.5 uA around the tail switches. In reset they keep the tails, pairs and
* latches conducting, because with no current at all their nodes float.
xmsb sswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u
xqsck strack clkn stail vss npn13G2 Nx=1
xqsckb shold clkp stail vss npn13G2 Nx=1
xqsdp outn mp strack vss npn13G2 Nx=1
xqsdn outp mn strack vss npn13G2 Nx=1
xqshp outn outp shold vss npn13G2 Nx=1
xqshn outp outn shold vss npn13G2 Nx=1
xrsp vdd outp vss rsil w=0.5u l=55u
xrsn vdd outn vss rsil w=0.5u l=55u

* reset inverter
* sized to turn the reset tails off within about 30 ps of the release at tt
xmrstp rst rst_n vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u
xmrstn rst rst_n vss vss sg13_lv_nmos w=1u l=0.13u

* output reset tail
* The reset chains run without self-heating (selft=0). With it, wake runs at ff_cold stopped on a
* NaN in the model's temperature limiting at an off reset tail. In standby they would heat by about
* 5 K, which moves only the rest levels.
* In reset both latch tails are off and a tail matched to them pulls the outputs through two
* diode chains, one from outp and one from rest. With rest on outp, outp rests one swing below
* outn. With rest on outn the current splits, both outputs rest near mid-swing, and xrsplit
* leaves outp about 40 mV low, so the slave regenerates to outp low when it holds at the release.
* An AC-coupled next stage then sees no offset when the divider starts.
xqrd1 outp outp rdiode vss npn13G2 Nx=1 selft=0
xqrd2 rdiode rdiode rcollector vss npn13G2 Nx=1 selft=0
xqsd1 rest rest sdiode vss npn13G2 Nx=1 selft=0
xqsd2 sdiode sdiode ssplit vss npn13G2 Nx=1 selft=0
xrsplit ssplit rcollector vss rsil w=1u l=40u
xqrt rcollector vbias remit vss npn13G2 Nx=1 selft=0
xrre remit rswitch vss rsil w=1u l=49u
xmre rswitch rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* Out of reset the tail runs the 2.5 uA bleed at 1.5 V to 1.65 V of Vce.
xmrb rswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u

* master reset tail
* The master rests near mid-swing with mp about 40 mV low, the state that the slave shows in
* reset, so a slave that is transparent at the release copies no toggle. Once its tail is on the
* master swings to the toggle state within one clkp phase.
xqmrd1 mp mp mrdiode vss npn13G2 Nx=1 selft=0
xqmrd2 mrdiode mrdiode mrcollector vss npn13G2 Nx=1 selft=0
xqmsd1 mn mn msdiode vss npn13G2 Nx=1 selft=0
xqmsd2 msdiode msdiode mssplit vss npn13G2 Nx=1 selft=0
xrmsplit mssplit mrcollector vss rsil w=1u l=40u
xqmrt mrcollector vbias mremit vss npn13G2 Nx=1 selft=0
xrmre mremit mrswitch vss rsil w=1u l=49u
xmmre mrswitch rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmmrb mrswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u

* wire estimates
* 2 fF + 0.1 fF/um: master outputs 20 um, clock lines 30 um, slave outputs 50 um to the next cell
cwire_mp mp vss 4f
cwire_mn mn vss 4f
cwire_clkp clkp vss 5f
cwire_clkn clkn vss 5f
cwire_outp outp vss 7f
cwire_outn outn vss 7f
.ends cml_div2
