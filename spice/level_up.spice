* Level shifter 1.2 V to 3.3 V
.subckt level_up in out outb vdd_logic vdd vss
* Junction areas are left to the kit models, which compute them from w and ng.

* Input inverter
xinv_n inb in vss vss sg13_lv_nmos w=2u l=0.13u
xinv_p inb in vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u

* Stretched copy of in
* held rises about 50 ps after in and falls about 650 ps after in falls at tt, through the weak xhold_p.
* It arms the node_b discharge early in every pulse and keeps it open after in falls.
xhold_n held_b in vss vss sg13_lv_nmos w=2u l=0.13u
xhold_p held_b in vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.5u
xheld_n held held_b vss vss sg13_lv_nmos w=1u l=0.13u
xheld_p held held_b vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u

* node_a pull-down
* Every output edge is timed from node_a. It falls through pull_a as in rises.
xpull_a node_a in vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* node_a pull-up
* top_a pulls node_a up while node_b is low after in falls. node_b is high at rest and through
* the pulse, so pull_a never fights it, and no state from the pulse itself has to settle first.
xtop_a node_a node_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2

* Static keeper pair
* node_c follows inb through a small pull-down and gives node_a one DC state for each input.
* A keeper gated from mid alone left node_a floating low with in low at DC. xkeep_a is weak because
* node_c is still low when a short pulse ends, so the keeper then helps top_a. At 0.5u/1u it
* gave pulses near 200 ps a width gain of 1.13 at tt.
xkeep_a node_a node_c vdd vdd sg13_hv_pmos w=0.4u l=1.5u
xhold_c node_c inb vss vss sg13_hv_nmos w=1u l=0.45u
xkeep_c node_c node_a vdd vdd sg13_hv_pmos w=0.5u l=1u
* xlift_a holds node_a near vdd while vdd ramps with in low, because the keeper is too weak to
* follow the ramp. Without it every level_up with a low input flipped at once near 0.8 V of vdd.
xlift_a vdd inb node_a vss sg13_hv_nmos w=0.45u l=0.45u

* node_b discharge
* Both inb and held are high only from in falling until held falls.
xdis_top node_b inb dis vss sg13_hv_nmos w=8u l=0.45u ng=2
xdis_bottom dis held vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* While held is low both discharge devices are off and dis would float, so xpark_dis holds it
* at vdd_logic, where xdis_top stays off with no gate drive. held rises before every discharge.
xpark_dis dis held vdd_logic vdd_logic sg13_hv_pmos w=0.45u l=0.45u

* node_b recharge
* xcharge_b acts once node_a is back high. xkeep_b holds node_b through long high inputs.
xcharge_b node_b mid vdd vdd sg13_hv_pmos w=1u l=0.45u
xkeep_b node_b vss vdd vdd sg13_hv_pmos w=0.3u l=2u

* Shared first stage
* One inverter takes the latch edge for both outputs, so the latch's speed at a corner
* moves out and outb alike.
xmid_n mid node_a vss vss sg13_hv_nmos w=1u l=0.45u
xmid_p mid node_a vdd vdd sg13_hv_pmos w=2.5u l=0.45u

* outb in three stages
xm2_n m2 mid vss vss sg13_hv_nmos w=2.5u l=0.45u
xm2_p m2 mid vdd vdd sg13_hv_pmos w=5u l=0.45u
xm3_n m3 m2 vss vss sg13_hv_nmos w=2u l=0.45u
xm3_p m3 m2 vdd vdd sg13_hv_pmos w=5u l=0.45u
xoutb_n outb m3 vss vss sg13_hv_nmos w=3u l=0.45u
xoutb_p outb m3 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2

* out in two stages
* o1 runs at a fanout of about four, and the light m2 and m3 keep the three-stage path as fast.
* At a fanout of five o1 did not finish its swing in the shortest pulses and passed the width
* difference with a gain of 1.2. The sizes set the up-to-dn match and were tuned in the level_up
* bench.
xo1_n o1 mid vss vss sg13_hv_nmos w=0.9u l=0.45u
xo1_p o1 mid vdd vdd sg13_hv_pmos w=2u l=0.45u
xout_n out o1 vss vss sg13_hv_nmos w=3u l=0.45u
xout_p out o1 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2

* Wire load estimates
* 2 fF + 0.1 fF/um over 20 um inside the cell
cwire_node_a node_a vss 4f
cwire_node_b node_b vss 4f
cwire_inb inb vss 4f
* 2 fF + 0.1 fF/um over 10 um, short local nets
cwire_mid mid vss 3f
cwire_m2 m2 vss 3f
cwire_m3 m3 vss 3f
cwire_o1 o1 vss 3f
cwire_node_c node_c vss 3f
cwire_dis dis vss 3f
cwire_held held vss 3f
.ends
