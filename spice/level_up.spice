* Level shifter 1.2 V to 3.3 V
.subckt level_up in out outb vdd_logic vdd vss
* Junction areas are left to the kit models, which compute them from w and ng.

* Input inverter
* 4u/8u for the 46u of hv gate on inb
xinv_n inb in vss vss sg13_lv_nmos w=4u l=0.13u
xinv_p inb in vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u

* Latch pull-downs
* 51 uA/um at a 1.2 V gate, so 16u gives 0.8 mA against the 0.26 mA of a load pfet
xpull_a node_a in vss vss sg13_hv_nmos w=16u l=0.45u ng=2
xpull_b node_b inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2

* Latch loads
* Weak, 1.5u, because the latch nodes only carry the output pfet gates
xload_a node_a node_b vdd vdd sg13_hv_pmos w=1.5u l=0.45u
xload_b node_b node_a vdd vdd sg13_hv_pmos w=1.5u l=0.45u

* Output stages
* Each pull-down is gated from the 1.2 V side, so out falls without waiting for the latch.
* Its pfet stays on until the latch flips, so the 30u pull-down (1.5 mA) is sized to win
* against the 6u pfet (1.0 mA). The low level is ratioed until then.
xout_n out inb vss vss sg13_hv_nmos w=30u l=0.45u ng=6
xout_p out node_a vdd vdd sg13_hv_pmos w=6u l=0.45u
xoutb_n outb in vss vss sg13_hv_nmos w=30u l=0.45u ng=6
xoutb_p outb node_b vdd vdd sg13_hv_pmos w=6u l=0.45u

* Wire load estimates
* 2 fF + 0.1 fF/um over 20 um inside the cell
cwire_node_a node_a vss 4f
cwire_node_b node_b vss 4f
cwire_inb inb vss 4f
.ends
