* Proportional charge pump
.subckt pump_prop up upb dn dnb en ibias out vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* Enable inverter
xen_n enb en vss vss sg13_hv_nmos w=1u l=0.45u
xen_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u

* Reference diode and gated mirror line
* 12 uA a finger of 8u/2u, Vov near 0.25 V
xmnb ibias ibias vss vss sg13_hv_nmos w=40u l=2u ng=5
xpass_nb nb en ibias vss sg13_hv_nmos w=2u l=0.45u
xoff_nb nb enb vss vss sg13_hv_nmos w=1u l=0.45u

* Cascode bias
* 12 uA into narrow diodes for about 1.4 V of Vgs
xmn_cas_source vp_cas nb vss vss sg13_hv_nmos w=8u l=2u ng=1
xmp_cas_diode vp_cas vp_cas vdd vdd sg13_hv_pmos w=2u l=1.2u
xmp_cas_source vn_cas vp_cas vdd vdd sg13_hv_pmos w=2u l=1.2u ng=1
xmn_cas_diode vn_cas vn_cas vss vss sg13_hv_nmos w=1u l=3u
xoff_ncas vn_cas enb vss vss sg13_hv_nmos w=1u l=0.45u
xoff_pcas vp_cas en vdd vdd sg13_hv_pmos w=1u l=0.45u

* Pfet reference
* The reference diode itself stays bare, because a cascode there leaves bias_gen without an
* operating point. Its Vds error reaches sink and source alike through the cascoded xmn_aux.
* 12 uA a finger of 15u/1u, pfet k' is a quarter of the nfet's
xmn_aux aux_low nb vss vss sg13_hv_nmos w=40u l=2u ng=5
xmn_aux_cas pd vn_cas aux_low vss sg13_hv_nmos w=20u l=0.5u ng=5
xmp_diode_cas pd vp_cas diode_high vdd sg13_hv_pmos w=75u l=0.5u ng=5
xmp_diode diode_high pd vdd vdd sg13_hv_pmos w=75u l=1u ng=5
xoff_pd pd en vdd vdd sg13_hv_pmos w=1u l=0.45u

* Output mirrors
* 47 fingers for 9.2 times the reference, one more than 46 to make up the bare diode's Vds
xmn_out sink nb vss vss sg13_hv_nmos w=376u l=2u ng=47
xmn_cas sink_top vn_cas sink vss sg13_hv_nmos w=188u l=0.5u ng=47
xmp_out source pd vdd vdd sg13_hv_pmos w=705u l=1u ng=47
xmp_cas source_top vp_cas source vdd sg13_hv_pmos w=705u l=0.5u ng=47

* Steering switches
xsw_up out up sink_top vss sg13_hv_nmos w=10u l=0.45u ng=2
xsw_upb dump upb sink_top vss sg13_hv_nmos w=10u l=0.45u ng=2
xsw_dn out dnb source_top vdd sg13_hv_pmos w=20u l=0.45u ng=2
xsw_dnb dump dn source_top vdd sg13_hv_pmos w=20u l=0.45u ng=2

* Dump hold
* Long diodes of a few uA hold the dump node near 2 V, so the switch nodes move little when a
* pulse starts and the shared dump does not drift to a rail on mismatch.
xhold_n dump dump vss vss sg13_hv_nmos w=2u l=5u
xhold_p dump dump vdd vdd sg13_hv_pmos w=8u l=5u

* Wire load
* 2 fF + 0.1 fF/um over 60 um
cwire_out out vss 8f
* 2 fF + 0.1 fF/um over 40 um
cwire_sink_top sink_top vss 6f
cwire_source_top source_top vss 6f
cwire_dump dump vss 6f
* 2 fF + 0.1 fF/um over 100 um of gate line
cwire_nb nb vss 12f
cwire_pd pd vss 12f
.ends
