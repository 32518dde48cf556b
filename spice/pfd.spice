* Tristate phase-frequency detector
.subckt pfd ref fb rst up dn vdd_logic vss
* Junction areas are left to the kit models, which compute them from w and ng.

* Kit flip-flops with D tied high
xflop_up up_q ref vdd_logic reset_n vdd_logic vss sg13g2_dfrbpq_1
xflop_dn dn_q fb vdd_logic reset_n vdd_logic vss sg13g2_dfrbpq_1

* Output buffers
* Each level_up input carries about 95 fF of gate, so the flops drive it through buf_8.
xdrive_up up up_q vdd_logic vss sg13g2_buf_8
xdrive_dn dn dn_q vdd_logic vss sg13g2_buf_8

* Reset path
* One a21oi_1 clears both flops when both are set or when rst is high. Its delay and the flops'
* reset-to-Q delay hold the reset pulse, which must cover level_up's narrowest passed pulse.
xclear reset_n up_q dn_q rst vdd_logic vss sg13g2_a21oi_1

* Wire load estimates
* 2 fF + 0.1 fF/um over 20 um to the two level_up inputs
cwire_up up vss 4f
cwire_dn dn vss 4f
* 2 fF + 0.1 fF/um over 15 um, short local nets
cwire_up_q up_q vss 3.5f
cwire_dn_q dn_q vss 3.5f
cwire_reset_n reset_n vss 3.5f
.ends
