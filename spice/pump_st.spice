* Self-tracking charge pump
.subckt pump_st up upb dn dnb en ibias out vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* Enable inverter
xen_n enb en vss vss sg13_hv_nmos w=1u l=0.45u
xen_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u

* Reference diode and gated mirror line
* 10 uA a finger of 16u/4u, Vov near 0.25 V, long for matching
xmnb ibias ibias vss vss sg13_hv_nmos w=96u l=4u ng=6
xpass_nb nb en ibias vss sg13_hv_nmos w=2u l=0.45u
xoff_nb nb enb vss vss sg13_hv_nmos w=1u l=0.45u

* Cascode bias
* 2.5 uA into long diodes for about 1.4 V of Vgs, so Mn3 and Mp3 keep 0.5 V of Vds
xmn_cas_source vp_cas nb vss vss sg13_hv_nmos w=4u l=4u ng=1
xmp_cas_diode vp_cas vp_cas vdd vdd sg13_hv_pmos w=1.5u l=8u
xmp_cas_source vn_cas vp_cas vdd vdd sg13_hv_pmos w=1.5u l=8u ng=1
xmn_cas_diode vn_cas vn_cas vss vss sg13_hv_nmos w=1u l=24u
xoff_ncas vn_cas enb vss vss sg13_hv_nmos w=1u l=0.45u
xoff_pcas vp_cas en vdd vdd sg13_hv_pmos w=1u l=0.45u

* Current floor into both generator diodes
* 29 uA into each generator diode sets 58 uA of the 60 uA minimum
xmn_floor_p floor_p_low nb vss vss sg13_hv_nmos w=46.8u l=4u ng=2
xmn_floor_p_cas vp vn_cas floor_p_low vss sg13_hv_nmos w=23.4u l=0.5u ng=2
xmn_floor_aux aux_low nb vss vss sg13_hv_nmos w=32u l=4u ng=2
xmn_floor_aux_cas pd vn_cas aux_low vss sg13_hv_nmos w=16u l=0.5u ng=2
* 5 uA a finger of 24u/4u, pfet k' is a quarter of the nfet's
xmp_floor_diode pd pd vdd vdd sg13_hv_pmos w=96u l=4u ng=4
xmp_floor_n floor_n_high pd vdd vdd sg13_hv_pmos w=140.2u l=4u ng=4
xmp_floor_n_cas vn vp_cas floor_n_high vdd sg13_hv_pmos w=70.1u l=0.5u ng=4
xoff_pd pd en vdd vdd sg13_hv_pmos w=1u l=0.45u

* Generator
* Mn0 and Mp0 hold the generator and output mirrors at one Vds, against channel-length modulation
* 30 uA at the minimum, 4 um nfets for matching
xmp3 dp3 vp vdd vdd sg13_hv_pmos w=36u l=2u ng=4
xmp0_gen vp vp_cas dp3 vdd sg13_hv_pmos w=36u l=0.5u ng=4
xmn0_gen vn vn_cas dn3 vss sg13_hv_nmos w=20u l=0.5u ng=4
xmn3 dn3 vn vss vss sg13_hv_nmos w=40u l=4u ng=4

* Follower pair
* Body effect delays Mn5, so the wide Mn3 lowers vn to bring V_min down to vdd/2. Mn5 is the
* narrower one, because an nfet follower of the same size rises four times as fast.
* about 60 uA more at 0.6 V from the minimum
xmn5 vp out follow vss sg13_hv_nmos w=4u l=1u
xmp6 follow out vp vp sg13_hv_pmos w=10u l=1u
xfollow_en follow en vn vss sg13_hv_nmos w=4u l=0.45u

* Disable clamps
xoff_vn vn enb vss vss sg13_hv_nmos w=1u l=0.45u
xoff_vp vp en vdd vdd sg13_hv_pmos w=1u l=0.45u

* Output mirrors, twice the generator
xmn4 sink vn vss vss sg13_hv_nmos w=80u l=4u ng=8
xmn0 sink_top vn_cas sink vss sg13_hv_nmos w=40u l=0.5u ng=8
xmp4 source vp vdd vdd sg13_hv_pmos w=72u l=2u ng=8
xmp0 source_top vp_cas source vdd sg13_hv_pmos w=72u l=0.5u ng=8

* Steering switches
xsw_up out up sink_top vss sg13_hv_nmos w=2u l=0.45u
xsw_upb dump upb sink_top vss sg13_hv_nmos w=2u l=0.45u
xsw_dn out dnb source_top vdd sg13_hv_pmos w=4u l=0.45u
xsw_dnb dump dn source_top vdd sg13_hv_pmos w=4u l=0.45u

* Dump hold
* Long diodes of about 1 uA hold the dump node near 2.1 V, so the switch nodes move little when a
* pulse starts and the shared dump does not drift to a rail on mismatch.
xhold_n dump dump vss vss sg13_hv_nmos w=1u l=20u
xhold_p dump dump vdd vdd sg13_hv_pmos w=4u l=20u

* Wire load
* 2 fF + 0.1 fF/um over 40 um
cwire_out out vss 6f
* 2 fF + 0.1 fF/um over 20 um
cwire_sink_top sink_top vss 4f
cwire_source_top source_top vss 4f
cwire_dump dump vss 4f
* 2 fF + 0.1 fF/um over 60 um of gate line
cwire_vn vn vss 8f
cwire_vp vp vss 8f
.ends
