* HBT CML divide-by-2
.subckt cml_div2 inp inn rst outp outn vdd vss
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
xrme memit mswitch vss rsil w=1u l=40u
* always on, so the master tail matches the switched slave and reset tails
xmme mswitch vdd vss vss sg13_hv_nmos w=6u l=0.45u ng=2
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
xrse semit sswitch vss rsil w=1u l=40u
xmse sswitch rstb vss vss sg13_hv_nmos w=6u l=0.45u ng=2
* xmsb bleeds 2.5 uA around xmse. In reset it keeps the slave's tail, pairs and latch conducting,
* because with no current at all their nodes float.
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
xmrstp rstb rst vdd vdd sg13_hv_pmos w=1u l=0.45u
xmrstn rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u

* reset tail
* In reset the slave tail is off and a matched tail pulls outp down by exactly one swing, so
* the outputs sit at their normal levels and the AC-coupled next stage sees no common-mode step.
* Two diodes hold the tail at about 1 V of Vce, because outp alone would put 2.5 V across it.
xqrd1 outp outp rdiode vss npn13G2 Nx=1
xqrd2 rdiode rdiode rcollector vss npn13G2 Nx=1
xqrt rcollector vbias remit vss npn13G2 Nx=1
xrre remit rswitch vss rsil w=1u l=40u
xmre rswitch rst vss vss sg13_hv_nmos w=6u l=0.45u ng=2
* Out of reset xmrs shorts the tail and xmrb bleeds about 10 uA through the diodes, so the chain
* stays defined with no Vce across the tail. A tail left to run the bleed itself sat at 1.5 V of
* Vce, close to the npn13G2's limit, and the tt wake run stopped on it.
xmrs rcollector rstb remit vss sg13_hv_nmos w=1u l=0.45u
xmrb rswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u

* idle reset chain
* The reset chain as it is out of reset loads outn as that chain loads outp, and takes the same
* bleed from it, so the outputs stay matched out of reset.
xqdd1 outn outn ddiode vss npn13G2 Nx=1
xqdd2 ddiode ddiode demit vss npn13G2 Nx=1
xrde demit dswitch vss rsil w=1u l=40u
xmdb dswitch vdd vss vss sg13_hv_nmos w=0.45u l=20u

* wire estimates
* 2 fF + 0.1 fF/um: master outputs 20 um, clock lines 30 um, slave outputs 50 um to the next cell
cwire_mp mp vss 4f
cwire_mn mn vss 4f
cwire_clkp clkp vss 5f
cwire_clkn clkn vss 5f
cwire_outp outp vss 7f
cwire_outn outn vss 7f
.ends cml_div2
