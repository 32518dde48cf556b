* Three-stage CML ring oscillator
.subckt ring_osc bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail outp outn vdd vss
* MOS junction areas come from w and ng, so as, ad, ps and pd are left unset.

* stage 1
* Nx=2 keeps the pair below 1.5 mA a unit at band 31 of ff_cold, near peak fT.
* Every Nx=2 or Nx=4 device is drawn as Nx=1 units in parallel, because the kit's
* npn generators give GDS that the rule deck refuses and only its Nx=1 cell passes.
xq1pa s1p outp tail1 vss npn13G2 Nx=1
xq1pb s1p outp tail1 vss npn13G2 Nx=1
xq1na s1n outn tail1 vss npn13G2 Nx=1
xq1nb s1n outn tail1 vss npn13G2 Nx=1
* tail mirrors the Nx=1 replica tail 4:1, 170 ohm against 680 ohm
xq1ta tail1 vtail emit1 vss npn13G2 Nx=1
xq1tb tail1 vtail emit1 vss npn13G2 Nx=1
xq1tc tail1 vtail emit1 vss npn13G2 Nx=1
xq1td tail1 vtail emit1 vss npn13G2 Nx=1
xr1e emit1 vss vss rsil w=2u l=47.5u

* s1p load
* fixed 5.5 kohm, kept high because the triode pfets already give most of band 0
xrs1pf vdd s1p vss rsil w=0.5u l=400u
* Band legs of about 7.1 kohm / 2^k. Bits 2 to 4 are rsil behind a switch of a sixth of
* the leg. In bits 0 and 1 the switch itself carries 5.6 kohm / 2^k, because a 6 kohm
* rsil has about 40 fF along it and does not act as a resistor at 5 GHz.
xms1ps0 leg0s1p bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xrs1pl0 leg0s1p s1p vss rsil w=0.5u l=108u
xms1ps1 leg1s1p bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xrs1pl1 leg1s1p s1p vss rsil w=0.5u l=53.3u
xms1ps2 leg2s1p bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xrs1pl2 leg2s1p s1p vss rsil w=0.5u l=108.1u
xms1ps3 leg3s1p bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xrs1pl3 leg3s1p s1p vss rsil w=1u l=107u
xms1ps4 leg4s1p bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xrs1pl4 leg4s1p s1p vss rsil w=2u l=106.5u
* Minimum length on the triode pfets, against the flicker rule: at 0.9 um their gate
* charge cancelled half the tuning at band 31. vp is half of vi to keep band 0 low.
xms1pp s1p vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xms1pi s1p vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
* The node capacitor sets the band grid. Each one is trimmed by its node's extracted
* wiring, so that both together stay at the 105 fF the bands were designed with.
xcs1p s1p vdd cap_cmim w=7.25u l=7.25u
* dummy for the cml_div2 and cml_outbuf inputs on outp and outn, 11 fF
xcs1pd s1p vss cap_cmim w=2.7u l=2.7u

* s1n load
xrs1nf vdd s1n vss rsil w=0.5u l=400u
xms1ns0 leg0s1n bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xrs1nl0 leg0s1n s1n vss rsil w=0.5u l=108u
xms1ns1 leg1s1n bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xrs1nl1 leg1s1n s1n vss rsil w=0.5u l=53.3u
xms1ns2 leg2s1n bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xrs1nl2 leg2s1n s1n vss rsil w=0.5u l=108.1u
xms1ns3 leg3s1n bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xrs1nl3 leg3s1n s1n vss rsil w=1u l=107u
xms1ns4 leg4s1n bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xrs1nl4 leg4s1n s1n vss rsil w=2u l=106.5u
xms1np s1n vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xms1ni s1n vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
xcs1n s1n vdd cap_cmim w=7.26u l=7.26u
xcs1nd s1n vss cap_cmim w=2.7u l=2.7u

* stage 2
xq2pa s2p s1p tail2 vss npn13G2 Nx=1
xq2pb s2p s1p tail2 vss npn13G2 Nx=1
xq2na s2n s1n tail2 vss npn13G2 Nx=1
xq2nb s2n s1n tail2 vss npn13G2 Nx=1
xq2ta tail2 vtail emit2 vss npn13G2 Nx=1
xq2tb tail2 vtail emit2 vss npn13G2 Nx=1
xq2tc tail2 vtail emit2 vss npn13G2 Nx=1
xq2td tail2 vtail emit2 vss npn13G2 Nx=1
xr2e emit2 vss vss rsil w=2u l=47.5u

* s2p load
xrs2pf vdd s2p vss rsil w=0.5u l=400u
xms2ps0 leg0s2p bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xrs2pl0 leg0s2p s2p vss rsil w=0.5u l=108u
xms2ps1 leg1s2p bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xrs2pl1 leg1s2p s2p vss rsil w=0.5u l=53.3u
xms2ps2 leg2s2p bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xrs2pl2 leg2s2p s2p vss rsil w=0.5u l=108.1u
xms2ps3 leg3s2p bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xrs2pl3 leg3s2p s2p vss rsil w=1u l=107u
xms2ps4 leg4s2p bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xrs2pl4 leg4s2p s2p vss rsil w=2u l=106.5u
xms2pp s2p vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xms2pi s2p vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
xcs2p s2p vdd cap_cmim w=7.23u l=7.23u
xcs2pd s2p vss cap_cmim w=2.7u l=2.7u

* s2n load
xrs2nf vdd s2n vss rsil w=0.5u l=400u
xms2ns0 leg0s2n bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xrs2nl0 leg0s2n s2n vss rsil w=0.5u l=108u
xms2ns1 leg1s2n bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xrs2nl1 leg1s2n s2n vss rsil w=0.5u l=53.3u
xms2ns2 leg2s2n bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xrs2nl2 leg2s2n s2n vss rsil w=0.5u l=108.1u
xms2ns3 leg3s2n bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xrs2nl3 leg3s2n s2n vss rsil w=1u l=107u
xms2ns4 leg4s2n bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xrs2nl4 leg4s2n s2n vss rsil w=2u l=106.5u
xms2np s2n vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xms2ni s2n vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
xcs2n s2n vdd cap_cmim w=7.26u l=7.26u
xcs2nd s2n vss cap_cmim w=2.7u l=2.7u

* stage 3
xq3pa outp s2p tail3 vss npn13G2 Nx=1
xq3pb outp s2p tail3 vss npn13G2 Nx=1
xq3na outn s2n tail3 vss npn13G2 Nx=1
xq3nb outn s2n tail3 vss npn13G2 Nx=1
xq3ta tail3 vtail emit3 vss npn13G2 Nx=1
xq3tb tail3 vtail emit3 vss npn13G2 Nx=1
xq3tc tail3 vtail emit3 vss npn13G2 Nx=1
xq3td tail3 vtail emit3 vss npn13G2 Nx=1
xr3e emit3 vss vss rsil w=2u l=47.5u

* outp load
xroutpf vdd outp vss rsil w=0.5u l=400u
xmoutps0 leg0outp bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xroutpl0 leg0outp outp vss rsil w=0.5u l=108u
xmoutps1 leg1outp bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xroutpl1 leg1outp outp vss rsil w=0.5u l=53.3u
xmoutps2 leg2outp bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xroutpl2 leg2outp outp vss rsil w=0.5u l=108.1u
xmoutps3 leg3outp bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xroutpl3 leg3outp outp vss rsil w=1u l=107u
xmoutps4 leg4outp bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xroutpl4 leg4outp outp vss rsil w=2u l=106.5u
xmoutpp outp vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xmoutpi outp vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
xcoutp outp vdd cap_cmim w=6.95u l=6.95u

* outn load
xroutnf vdd outn vss rsil w=0.5u l=400u
xmoutns0 leg0outn bandb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xroutnl0 leg0outn outn vss rsil w=0.5u l=108u
xmoutns1 leg1outn bandb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xroutnl1 leg1outn outn vss rsil w=0.5u l=53.3u
xmoutns2 leg2outn bandb2 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
xroutnl2 leg2outn outn vss rsil w=0.5u l=108.1u
xmoutns3 leg3outn bandb3 vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8
xroutnl3 leg3outn outn vss rsil w=1u l=107u
xmoutns4 leg4outn bandb4 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=16
xroutnl4 leg4outn outn vss rsil w=2u l=106.5u
xmoutnp outn vp vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=4
xmoutni outn vi vdd vdd sg13_hv_pmos w=5u l=0.45u ng=4
xcoutn outn vdd cap_cmim w=6.98u l=6.98u

.ends
