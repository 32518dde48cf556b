* Level shifter 1.2 V to 3.3 V
.subckt level_up in out outb vdd_logic vdd vss
* Junction areas are left to the kit models, which compute them from w and ng.

* Input inverter
xinv_n inb in vss vss sg13_lv_nmos w=2u l=0.13u
xinv_p inb in vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u

* Latch pull-downs
* The hv nmos carries only about 28 uA/um with a 1.14 V gate at ss_hot. Every output edge is
* timed from node_a, whose fall pull_a drives alone. pull_b is three times wider, so node_b falls
* and node_a rises soon after in falls and the pulse is stretched by little.
xpull_a node_a in vss vss sg13_hv_nmos w=16u l=0.45u ng=4
xpull_b node_b inb vss vss sg13_hv_nmos w=24u l=0.45u ng=4

* Latch keepers
* Weak, so that each pull-down fights only a few uA. They hold a static level and no more.
xkeep_a node_a node_b vdd vdd sg13_hv_pmos w=0.5u l=1u
xkeep_b node_b node_a vdd vdd sg13_hv_pmos w=0.5u l=1u

* Conditional pull-ups
* Each stack pulls its node high once the other node falls, and the output that follows the
* node cuts the stack again, so the next pull-down never fights it.
xtop_a stack_a node_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
xcut_a node_a outb stack_a vdd sg13_hv_pmos w=8u l=0.45u ng=2
xtop_b stack_b node_a vdd vdd sg13_hv_pmos w=2u l=0.45u
xcut_b node_b out stack_b vdd sg13_hv_pmos w=1u l=0.45u

* Shared first stage
* One inverter takes the slow latch edge for both outputs, so the latch's speed at a corner
* moves out and outb alike.
xmid_n mid node_a vss vss sg13_hv_nmos w=1u l=0.45u
xmid_p mid node_a vdd vdd sg13_hv_pmos w=2.5u l=0.45u

* outb in three stages
xm2_n m2 mid vss vss sg13_hv_nmos w=1.5u l=0.45u
xm2_p m2 mid vdd vdd sg13_hv_pmos w=4u l=0.45u
xm3_n m3 m2 vss vss sg13_hv_nmos w=3u l=0.45u
xm3_p m3 m2 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2
xoutb_n outb m3 vss vss sg13_hv_nmos w=3u l=0.45u
xoutb_p outb m3 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2

* out in two stages
* o1 runs at a fanout of about five, which makes the two-stage path as slow as the three-stage
* one with the pump loads. Its size sets the up-to-dn match and was tuned in the level_up bench.
xo1_n o1 mid vss vss sg13_hv_nmos w=0.65u l=0.45u
xo1_p o1 mid vdd vdd sg13_hv_pmos w=1.39u l=0.45u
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
.ends
