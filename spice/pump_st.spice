* Self-tracking charge pump
.subckt pump_st up upb dn dnb en ibias out vdd vss
* Source and drain areas are left unset, so the kit models derive them from w and ng.

* Enable inverter
xen_n enb en vss vss sg13_hv_nmos w=1u l=0.45u
xen_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u

* Reference diode
* M x 10 uA from bias_gen, 10 uA a finger of 16u/4u, Vov near 0.25 V, long for matching
xmnb ibias ibias vss vss sg13_hv_nmos w=96u l=4u ng=6

* Cascode bias
* 2.5 uA into long diodes for about 1.4 V of Vgs, so Mn3 and Mp3 keep 0.5 V of Vds
xmn_cas_source vp_cas ibias vss vss sg13_hv_nmos w=4u l=4u ng=1
xmp_cas_diode vp_cas vp_cas vdd vdd sg13_hv_pmos w=1.5u l=8u
xmp_cas_source vn_cas vp_cas vdd vdd sg13_hv_pmos w=1.5u l=8u ng=1
xmn_cas_diode vn_cas vn_cas vss vss sg13_hv_nmos w=1u l=24u

* Current floor into both generator diodes
* Twice the reference's length halves each floor at the same gate area, so matching holds.
* 14.6 uA into each generator diode sets 29 uA of the 30 uA minimum
xmn_floor_p floor_p_low ibias vss vss sg13_hv_nmos w=44u l=8u ng=2
xmn_floor_p_cas vp vn_cas floor_p_low vss sg13_hv_nmos w=22u l=0.5u ng=2
xmn_floor_aux aux_low ibias vss vss sg13_hv_nmos w=32u l=8u ng=2
xmn_floor_aux_cas pd vn_cas aux_low vss sg13_hv_nmos w=16u l=0.5u ng=2
* 2.5 uA a finger of 24u/8u, pfet k' is a quarter of the nfet's
xmp_floor_diode pd pd vdd vdd sg13_hv_pmos w=96u l=8u ng=4
xmp_floor_n floor_n_high pd vdd vdd sg13_hv_pmos w=133.2u l=8u ng=4
xmp_floor_n_cas vn vp_cas floor_n_high vdd sg13_hv_pmos w=66.6u l=0.5u ng=4

* Generator
* Mn0 and Mp0 hold the generator and output mirrors at one Vds, against channel-length modulation
* 15 uA at the minimum, 8 um nfets for matching and the Vgs that sets V_min
xmp3 dp3 vp vdd vdd sg13_hv_pmos w=36u l=4u ng=4
xmp0_gen vp vp_cas dp3 vdd sg13_hv_pmos w=9u l=0.5u ng=1
xmn0_gen vn vn_cas dn3 vss sg13_hv_nmos w=5u l=0.5u ng=1
xmn3 dn3 vn vss vss sg13_hv_nmos w=40u l=8u ng=4

* Follower pair
* Body effect delays Mn5, so the wide Mn3 lowers vn to bring V_min down to vdd/2. Mn5 is the
* narrower one, because an nfet follower of the same size rises four times as fast.
* about 34 uA more at 0.6 V from the minimum, a boost a little over 2 at tt, so that the slow,
* hot corner keeps a margin over 1.5
xmn5 vp out vn vss sg13_hv_nmos w=2.4u l=1u
xmp6 vn out vp vp sg13_hv_pmos w=6u l=1u

* Output mirrors, twice the generator
* Cascodes of a quarter the first cut's width keep the switch nodes small against charge sharing
xmn4 sink vn vss vss sg13_hv_nmos w=80u l=8u ng=8
xmn0 sink_top vn_cas sink vss sg13_hv_nmos w=10u l=0.5u ng=2
xmp4 source vp vdd vdd sg13_hv_pmos w=72u l=4u ng=8
xmp0 source_top vp_cas source vdd sg13_hv_pmos w=18u l=0.5u ng=2

* Steering switches
xsw_up sink_out up sink_top vss sg13_hv_nmos w=2u l=0.45u
xsw_upb sink_dump upb sink_top vss sg13_hv_nmos w=2u l=0.45u
xsw_dn source_out dnb source_top vdd sg13_hv_pmos w=4u l=0.45u
xsw_dnb source_dump dn source_top vdd sg13_hv_pmos w=4u l=0.45u

* Output gates
* In standby these alone open, so the mirrors keep running into the dump and the pump
* delivers its full current as soon as en rises.
xgate_sink out en sink_out vss sg13_hv_nmos w=2u l=0.45u
xgate_source out enb source_out vdd sg13_hv_pmos w=4u l=0.45u
* With en low the gates and both steering switches are off, so these tie the switch nodes to
* the dump, which follows out. The gates then open onto a node at the output's own level.
xpark_sink sink_out enb dump vss sg13_hv_nmos w=0.45u l=0.45u
xpark_source source_out en dump vdd sg13_hv_pmos w=0.45u l=0.45u
* Matching drops on the dump side, so a switch node sits at one voltage whichever way it steers
xbalance_sink dump vdd sink_dump vss sg13_hv_nmos w=2u l=0.45u
xbalance_source dump vss source_dump vdd sg13_hv_pmos w=4u l=0.45u

* Dump follower
* xdump_n shifts out down by one Vgs and the matched diode xdump_diode shifts it back up. Both
* sources sit on level and both carry 5 uA, so their body effect cancels and the dump follows out
* to a few mV wherever the loop locks. A switch node then keeps its voltage whichever way it
* steers and carries no charge into out. The diode takes up to 5 uA of idle difference either way.
xdump_n vdd out level vss sg13_hv_nmos w=4u l=2u
xdump_diode dump dump level vss sg13_hv_nmos w=4u l=2u
* 10 uA from level, 5 uA into the dump
xdump_sink level ibias vss vss sg13_hv_nmos w=32u l=8u ng=2
xdump_source dump pd vdd vdd sg13_hv_pmos w=48u l=8u ng=2

* Wire load
* 2 fF + 0.1 fF/um over 40 um
cwire_out out vss 6f
* 2 fF + 0.1 fF/um over 20 um
cwire_sink_top sink_top vss 4f
cwire_source_top source_top vss 4f
cwire_dump dump vss 4f
* 2 fF + 0.1 fF/um over 10 um
cwire_sink_out sink_out vss 3f
cwire_source_out source_out vss 3f
cwire_sink_dump sink_dump vss 3f
cwire_source_dump source_dump vss 3f
cwire_level level vss 3f
* 2 fF + 0.1 fF/um over 60 um of gate line
cwire_vn vn vss 8f
cwire_vp vp vss 8f
.ends
