* TSPC divide by M
.subckt tspc_divm clk msel0 msel1 msel2 rst_n out vdd_logic vss

* Reset loads q1..q4 = 1000, the state just after a rising edge of out, so out stays high in reset
* and its first rising edge comes exactly M clk edges after rst_n rises.
* Junction areas and perimeters are left unset, so the kit models derive them from w and ng.

* decode msel
* min size, static while the divider runs
xp_z1 msel_zero_p1 msel0 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_z2 msel_zero_p2 msel1 msel_zero_p1 vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_z3 msel_zero msel2 msel_zero_p2 vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xn_z1 msel_zero msel0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn_z2 msel_zero msel1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn_z3 msel_zero msel2 vss vss sg13_lv_nmos w=0.15u l=0.13u

xp_c1 sel_q4b_p msel1 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_c2 sel_q4b_p msel0 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_c3 sel_q4b msel2 sel_q4b_p vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xn_c1 sel_q4b msel1 sel_q4b_n vss sg13_lv_nmos w=0.15u l=0.13u
xn_c2 sel_q4b_n msel0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn_c3 sel_q4b msel2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* combine the taps into next_b, the inverse of the next q1
* next_b falls when every tap pair conducts. M = 6 to 8 ignore the q2 tap and M = 8 the q3 tap
* while out is high, which breaks the parasitic cycles of a plain twisted ring. Codes 5 to 7
* divide by 7. The gating takes out, the buffered q1, because q1 itself could not also carry
* these gates and still reach flop 2 within a clk cycle.
xn_o1 next_b q2b next_b_1 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o2 next_b out gate_q2_n vss sg13_lv_nmos w=0.6u l=0.13u
xn_o3 gate_q2_n msel1 next_b_1 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o4 gate_q2_n msel2 next_b_1 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o5 next_b_1 q3b next_b_2 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o6 next_b_1 msel_zero next_b_2 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o7 next_b_1 out gate_q3_n vss sg13_lv_nmos w=0.6u l=0.13u
xn_o8 gate_q3_n msel2 next_b_2 vss sg13_lv_nmos w=0.6u l=0.13u
xn_o9 next_b_2 q4b vss vss sg13_lv_nmos w=0.6u l=0.13u
xn_o10 next_b_2 sel_q4b vss vss sg13_lv_nmos w=0.6u l=0.13u
* Static selects sit on the supply side. The gating pfets never carry a pull-up that the count
* waits for, so they are minimum size and couple little into the stack nodes.
xp_o1 next_b_p2 out vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_o2 next_b_s2 msel1 vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u
xp_o3 next_b_p2 msel2 next_b_s2 vdd_logic sg13_lv_pmos w=1.2u l=0.13u
xp_o4 next_b q2b next_b_p2 vdd_logic sg13_lv_pmos w=0.8u l=0.13u
xp_o5 next_b_s3 msel_zero vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u
xp_o6 next_b_p3 out next_b_s3 vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_o7 next_b_p3 msel2 next_b_s3 vdd_logic sg13_lv_pmos w=1.2u l=0.13u
xp_o8 next_b q3b next_b_p3 vdd_logic sg13_lv_pmos w=0.8u l=0.13u
xp_o9 next_b_p4 sel_q4b vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u
xp_o10 next_b q4b next_b_p4 vdd_logic sg13_lv_pmos w=0.8u l=0.13u

* flop 1, next_b to q1
* p about 1.5x to 2x n, since the lv tables give 165 against 428 uA/um at half supply
* Reset pulls x1_p and q1 high and x1 follows while clk is low, so clk may keep running in reset.
* xn_1k pulls x1_p low while next_b is high, and the reset pullup sits on x1_p, so that node is
* always driven and clk or next_b edges cannot lift it above the supply.
xp_1a x1_p next_b vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xp_1b x1 clk x1_p vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_1a x1 next_b x1_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_1b x1_n rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xn_1k x1_p next_b x1_n vss sg13_lv_nmos w=0.15u l=0.13u
xp_1r x1_p rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
* xp_1x holds x1 high in reset also while clk rests high, when x1 would otherwise be held
* by its charge alone. Flops 2 to 4 have the same.
xp_1x x1 rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
* Discharge y1 fast and keep the q1 pulldown weak, a fifth of the pullup, so q1 dips little at each
* clk rise while it stays high. The slow falling edge of q1 sets the duty cycle of out, and with
* q1b's load it sets the highest count: at 0.3u under q1b at 2.4u/1.6u, fb was wrong from 7.5 GHz
* of chain input at tt, against 8.5 GHz counted with 0.45u.
* The rising path clk, y1, q1, q1b, out sets when the first fb edge after a wake reaches the PFD,
* so it is sized for speed: 1.2u in the y1 stack, 2.4u on q1 and the larger q1b and out stages
* took 22 ps off the chain's first-edge latency at ff_cold, 32 ps at tt and 47 ps at ss_hot against
* 0.8u, 1.5u, q1b at 1.6u/0.8u and out at 3u/1.5u (divider deck of the characterisation).
xp_1c y1 clk vdd_logic vdd_logic sg13_lv_pmos w=0.45u l=0.13u
xn_1c y1 x1 y1_n vss sg13_lv_nmos w=1.2u l=0.13u
xn_1d y1_n clk vss vss sg13_lv_nmos w=1.2u l=0.13u
xp_1e q1 y1 vdd_logic vdd_logic sg13_lv_pmos w=2.4u l=0.13u
xn_1e q1 clk q1_n vss sg13_lv_nmos w=0.45u l=0.13u
xn_1f q1_n y1 vss vss sg13_lv_nmos w=0.45u l=0.13u
* In reset the stack node below q1 is held at vdd_logic. Left alone, clk edges in reset
* pumped it to 1.6 V at ss_hot, above the lv limit. Flops 2 to 4 have the same.
xp_1n q1_n rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_1s q1 rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
* q1b drives the 6.75 um out driver at a fanout of about 2
xp_1i q1b q1 vdd_logic vdd_logic sg13_lv_pmos w=2.4u l=0.13u
xn_1i q1b q1 vss vss sg13_lv_nmos w=1.6u l=0.13u

* flop 2, q1 to q2
* flops 2 to 4 keep the first sizing, because they drive only the next flop and the taps
* Each flop holds its first stack node like flop 1.
xp_2a x2_p q1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xp_2b x2 clk x2_p vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_2a x2 q1 x2_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_2b x2_n rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xn_2k x2_p q1 x2_n vss sg13_lv_nmos w=0.15u l=0.13u
xp_2r x2_p rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_2x x2 rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_2c y2 clk vdd_logic vdd_logic sg13_lv_pmos w=0.45u l=0.13u
xn_2c y2 x2 y2_n vss sg13_lv_nmos w=0.6u l=0.13u
xn_2d y2_n clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_2e q2b y2 vdd_logic vdd_logic sg13_lv_pmos w=0.9u l=0.13u
xn_2e q2b clk q2b_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_2f q2b_n y2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xp_2n q2b_n rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_2s q2b rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_2i q2 q2b vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_2i q2 q2b vss vss sg13_lv_nmos w=0.3u l=0.13u

* flop 3, q2 to q3
xp_3a x3_p q2 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xp_3b x3 clk x3_p vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_3a x3 q2 x3_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_3b x3_n rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xn_3k x3_p q2 x3_n vss sg13_lv_nmos w=0.15u l=0.13u
xp_3r x3_p rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_3x x3 rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_3c y3 clk vdd_logic vdd_logic sg13_lv_pmos w=0.45u l=0.13u
xn_3c y3 x3 y3_n vss sg13_lv_nmos w=0.6u l=0.13u
xn_3d y3_n clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_3e q3b y3 vdd_logic vdd_logic sg13_lv_pmos w=0.9u l=0.13u
xn_3e q3b clk q3b_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_3f q3b_n y3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xp_3n q3b_n rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_3s q3b rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_3i q3 q3b vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_3i q3 q3b vss vss sg13_lv_nmos w=0.3u l=0.13u

* flop 4, q3 to q4b
xp_4a x4_p q3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xp_4b x4 clk x4_p vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_4a x4 q3 x4_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_4b x4_n rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xn_4k x4_p q3 x4_n vss sg13_lv_nmos w=0.15u l=0.13u
xp_4r x4_p rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_4x x4 rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_4c y4 clk vdd_logic vdd_logic sg13_lv_pmos w=0.45u l=0.13u
xn_4c y4 x4 y4_n vss sg13_lv_nmos w=0.6u l=0.13u
xn_4d y4_n clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_4e q4b y4 vdd_logic vdd_logic sg13_lv_pmos w=0.9u l=0.13u
xn_4e q4b clk q4b_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_4f q4b_n y4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xp_4n q4b_n rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_4s q4b rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u

* drive out
* about 4 fF of flop clock pin, 5 fF of tspc_div2 clock and 8 fF of wire; sized for a fast rise,
* since this edge is the first fb edge after a wake
xp_5 out q1b vdd_logic vdd_logic sg13_lv_pmos w=4.5u l=0.13u
xn_5 out q1b vss vss sg13_lv_nmos w=2.25u l=0.13u

* hold floating nodes
* These pfet stack nodes and q2b to q4b float high for part of a cycle and took up to 0.13 V
* of clock coupling above the supply. About 3 fF each keeps them within the lv limit.
xc_next_b_p2 next_b_p2 vss cap_cmim w=1.4u l=1.4u
xc_next_b_p3 next_b_p3 vss cap_cmim w=1.4u l=1.4u
xc_q2b q2b vss cap_cmim w=1.4u l=1.4u
xc_q3b q3b vss cap_cmim w=1.4u l=1.4u
xc_q4b q4b vss cap_cmim w=1.4u l=1.4u

* wire estimates
* Static decode nets carry none, because they do not switch while the divider runs.

* across four flops, about 30 um
cwire_clk clk vss 5f

* across four flops and tspc_div2, about 40 um
cwire_rst_n rst_n vss 6f

* logic to flop 1, 5 to 10 um each
cwire_next_b next_b vss 3f

* inside one flop, about 3 um
cwire_x1 x1 vss 2.3f
cwire_y1 y1 vss 2.3f
cwire_x2 x2 vss 2.3f
cwire_y2 y2 vss 2.3f
cwire_x3 x3 vss 2.3f
cwire_y3 y3 vss 2.3f
cwire_x4 x4 vss 2.3f
cwire_y4 y4 vss 2.3f

* flop outputs to the next flop and the tap logic, about 10 um
cwire_q1 q1 vss 3f
cwire_q1b q1b vss 3f
cwire_q2b q2b vss 3f
cwire_q2 q2 vss 3f
cwire_q3b q3b vss 3f
cwire_q3 q3 vss 3f
cwire_q4b q4b vss 3f

* to the PFD and tspc_div2, about 60 um
cwire_out out vss 8f
.ends
