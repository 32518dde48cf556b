* Loop filter
.subckt loop_filter cpi vi vp vmid iso force reset vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* Integral capacitor
* Four 5.0 pF tiles with the bottom plate on vdd. The triode pfets tune with vdd minus vi, so
* supply ripple then leaves their Vsg unchanged.
xcint1 vi vdd cap_cmim w=57.7u l=57.7u
xcint2 vi vdd cap_cmim w=57.7u l=57.7u
xcint3 vi vdd cap_cmim w=57.7u l=57.7u
xcint4 vi vdd cap_cmim w=57.7u l=57.7u

* Proportional network
* 2.3 kohm in 2 um width for 1/f noise and matching. The ring's own noise sets the jitter, and
* the loop removes it up to its bandwidth: at 2.0 kohm the estimate was 8.08 ps at ss_hot, so
* R_P was raised 15 % for a wider loop (design note loop-bandwidth-jitter.rst)
xrprop vp vmid vss rsil w=2u l=662u b=0
* bottom plate on the low-impedance vmid side
xcprop vp vmid cap_cmim w=51.6u l=51.6u

* Control inverters
xnisoinv isob iso vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpisoinv isob iso vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnforceinv forceb force vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpforceinv forceb force vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xnresetinv resetb reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpresetinv resetb reset vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* Isolation gate
* about 0.7 kohm at mid-rail, small beside the pump's own output resistance
xniso cpi isob vi vss sg13_hv_nmos w=4u l=0.45u ng=1
xpiso cpi iso vi vdd sg13_hv_pmos w=8u l=0.45u ng=2
* While the gate isolates C_I the pump side would float, so it is parked at vmid. When the gate
* conducts again, its 22 fF shares charge with C_I and moves vi by about 1 mV for each volt
* between vi and vmid.
xnpark cpi iso vmid vss sg13_hv_nmos w=0.45u l=0.45u ng=1
xppark cpi isob vmid vdd sg13_hv_pmos w=0.45u l=0.45u ng=1

* Force gate
* 0.7 kohm settles C_I to vmid in about 0.1 us, far inside one search trial
xnforce vi force vmid vss sg13_hv_nmos w=4u l=0.45u ng=1
xpforce vi forceb vmid vdd sg13_hv_pmos w=8u l=0.45u ng=2

* Reset gate
* about 0.23 kohm, a ninth of R_P
xnreset vp reset vmid vss sg13_hv_nmos w=12u l=0.45u ng=3
xpreset vp resetb vmid vdd sg13_hv_pmos w=24u l=0.45u ng=6

* Wire capacitance
* 2 fF plus 0.1 fF/um over about 200 um from pump_st
cwire_cpi cpi vss 22f
* 2 fF plus 0.1 fF/um over about 300 um to the ring's triode loads
cwire_vi vi vss 32f
cwire_vp vp vss 32f
* 2 fF plus 0.1 fF/um over about 100 um inside the cell
cwire_vmid vmid vss 12f
.ends
