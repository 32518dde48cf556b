* Tristate phase-frequency detector
.subckt pfd ref fb rst up dn phase_good vdd_logic vss
* Junction areas are left to the kit models, which compute them from w and ng.

* Kit flip-flops with D tied high
xflop_up up_q ref vdd_logic reset_n vdd_logic vss sg13g2_dfrbpq_1
xflop_dn dn_q fb vdd_logic reset_n vdd_logic vss sg13g2_dfrbpq_1

* Reset path
* One a21oi clears both flops when both are set or when rst is high.
xclear reset_n up_q dn_q rst vdd_logic vss sg13g2_a21oi_1

* Output gates
* Both pulses end when the delayed reset_n falls, about 250 ps before the flops' Q follows, so the
* pulse at zero phase error is the a21oi and the delay cell alone. With no delay cell level_up
* does not switch at all, and one buf_1 leaves both pumps fully on together at every corner.
xreset_delay reset_late reset_n vdd_logic vss sg13g2_buf_1
xgate_up up_pulse up_q reset_late vdd_logic vss sg13g2_and2_1
xgate_dn dn_pulse dn_q reset_late vdd_logic vss sg13g2_and2_1

* Output buffers
* Each level_up input carries about 60 fF of gate, most of it on the 16u pull-down.
xdrive_up up up_pulse vdd_logic vss sg13g2_buf_8
xdrive_dn dn dn_pulse vdd_logic vss sg13g2_buf_8

* Phase-good detector
* The lag flop samples up_pulse at the reference edge delayed by about 1 ns, which a fb edge late by
* more than the threshold leaves high. A leading fb is caught by the lead flop, which samples the
* delayed dn_pulse at the reference edge itself. Both flops therefore change only just after
* reference edges, and phase_good has settled long before the following one.
* The thresholds move by about 1.9 times from ff_cold to ss_hot, so each chain is set for about
* 0.5 ns at ff_cold and 1 ns at ss_hot. The ref chain is the lag threshold plus the fb-to-up_pulse
* delay, the dn chain the lead threshold less the fb-to-dn_pulse delay.
xref_delay1 ref_late1 ref vdd_logic vss sg13g2_dlygate4sd3_1
xref_delay2 ref_late2 ref_late1 vdd_logic vss sg13g2_dlygate4sd3_1
xref_delay3 ref_late3 ref_late2 vdd_logic vss sg13g2_dlygate4sd3_1
xref_delay4 ref_late4 ref_late3 vdd_logic vss sg13g2_dlygate4sd1_1
xref_delay5 ref_late ref_late4 vdd_logic vss sg13g2_buf_1
xdn_delay1 dn_late1 dn_pulse vdd_logic vss sg13g2_dlygate4sd2_1
xdn_delay2 dn_late2 dn_late1 vdd_logic vss sg13g2_buf_1
xdn_delay3 dn_late dn_late2 vdd_logic vss sg13g2_buf_1
xrst_n rst_n rst vdd_logic vss sg13g2_inv_1
xlag lag_seen ref_late up_pulse rst_n vdd_logic vss sg13g2_dfrbpq_1
xlead lead_seen ref dn_late rst_n vdd_logic vss sg13g2_dfrbpq_1
xgood phase_good lag_seen lead_seen vdd_logic vss sg13g2_nor2_1

* Wire load estimates
* 2 fF + 0.1 fF/um over 20 um to the two level_up inputs
cwire_up up vss 4f
cwire_dn dn vss 4f
* 2 fF + 0.1 fF/um over 15 um, short local nets
cwire_up_q up_q vss 3.5f
cwire_dn_q dn_q vss 3.5f
cwire_reset_n reset_n vss 3.5f
cwire_up_pulse up_pulse vss 3.5f
cwire_dn_pulse dn_pulse vss 3.5f
* 2 fF + 0.1 fF/um over 100 um to lock_detect
cwire_phase_good phase_good vss 12f
.ends
