* Proportional charge pump
.subckt pump_prop up upb dn dnb en ibias out vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* Enable inverter
xen_n enb en vss vss sg13_hv_nmos w=1u l=0.45u
xen_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u

* Reference diode
* 12 uA a finger of 8u/2u, Vov near 0.25 V
xmnb ibias ibias vss vss sg13_hv_nmos w=40u l=2u ng=5

* Cascode bias
* 12 uA into narrow diodes for about 1.4 V of Vgs
xmn_cas_source vp_cas ibias vss vss sg13_hv_nmos w=8u l=2u ng=1
xmp_cas_diode vp_cas vp_cas vdd vdd sg13_hv_pmos w=2u l=1.2u
xmp_cas_source vn_cas vp_cas vdd vdd sg13_hv_pmos w=2u l=1.2u ng=1
xmn_cas_diode vn_cas vn_cas vss vss sg13_hv_nmos w=1u l=3u

* Pfet reference
* The reference diode itself stays bare, because a cascode there leaves bias_gen without an
* operating point. Its Vds error reaches sink and source alike through the cascoded xmn_aux.
* 12 uA a finger of 15u/1u, pfet k' is a quarter of the nfet's
xmn_aux aux_low ibias vss vss sg13_hv_nmos w=40u l=2u ng=5
xmn_aux_cas pd vn_cas aux_low vss sg13_hv_nmos w=20u l=0.5u ng=5
xmp_diode_cas pd vp_cas diode_high vdd sg13_hv_pmos w=75u l=0.5u ng=5
xmp_diode diode_high pd vdd vdd sg13_hv_pmos w=75u l=1u ng=5

* Output mirrors
* 47 fingers for 9.2 times the reference, one more than 46 to make up the bare diode's Vds
xmn_out sink ibias vss vss sg13_hv_nmos w=376u l=2u ng=47
xmn_cas sink_top vn_cas sink vss sg13_hv_nmos w=188u l=0.5u ng=47
xmp_out source pd vdd vdd sg13_hv_pmos w=705u l=1u ng=47
xmp_cas source_top vp_cas source vdd sg13_hv_pmos w=705u l=0.5u ng=47

* Steering switches
xsw_up sink_out up sink_top vss sg13_hv_nmos w=10u l=0.45u ng=2
xsw_upb sink_dump upb sink_top vss sg13_hv_nmos w=10u l=0.45u ng=2
xsw_dn source_out dnb source_top vdd sg13_hv_pmos w=20u l=0.45u ng=2
xsw_dnb source_dump dn source_top vdd sg13_hv_pmos w=20u l=0.45u ng=2

* Output gates
* In standby these alone open, so the mirrors keep running into the dump and the pump
* delivers its full current as soon as en rises.
* Twice the switch width, for a small drop at full current
xgate_sink out en sink_out vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate_source out enb source_out vdd sg13_hv_pmos w=40u l=0.45u ng=4
* With en low the gates and both steering switches are off, so these tie the switch nodes to
* the dump, which rests near vmid as out does in standby. The gates then open onto a node at
* about the output's own level.
xpark_sink sink_out enb dump vss sg13_hv_nmos w=0.45u l=0.45u
xpark_source source_out en dump vdd sg13_hv_pmos w=0.45u l=0.45u
* Matching drops on the dump side, so a switch node sits at one voltage whichever way it steers
xbalance_sink dump vdd sink_dump vss sg13_hv_nmos w=20u l=0.45u ng=4
xbalance_source dump vss source_dump vdd sg13_hv_pmos w=40u l=0.45u ng=4

* Dump hold
* Long diodes of about 20 uA hold the dump node near vdd/2, so the switch nodes move little when a
* pulse starts and the shared dump does not drift to a rail on mismatch.
xhold_n dump dump vss vss sg13_hv_nmos w=2u l=5u
xhold_p dump dump vdd vdd sg13_hv_pmos w=8u l=5u

* Dump clamps
* During a one-sided pulse one of them takes the idle side's current, which keeps that stack in
* saturation and its cascode lines still. xclamp_n hangs from pd, because from vp_cas it let the
* dump fall to 0.55 V at 640 uA at ss_hot. While both sides run into the dump it carries up to
* 12 uA at ff_cold, which lifts the dump by about 0.07 V.
xclamp_n vdd pd dump vss sg13_hv_nmos w=40u l=0.45u ng=4
xclamp_p vss vn_cas dump vdd sg13_hv_pmos w=60u l=0.45u ng=6

* Wire load
* 2 fF + 0.1 fF/um over 60 um
cwire_out out vss 8f
* 2 fF + 0.1 fF/um over 40 um
cwire_sink_top sink_top vss 6f
cwire_source_top source_top vss 6f
cwire_dump dump vss 6f
* 2 fF + 0.1 fF/um over 20 um
cwire_sink_out sink_out vss 4f
cwire_source_out source_out vss 4f
cwire_sink_dump sink_dump vss 4f
cwire_source_dump source_dump vss 4f
* 2 fF + 0.1 fF/um over 100 um of gate line
cwire_ibias ibias vss 12f
cwire_pd pd vss 12f
.ends
