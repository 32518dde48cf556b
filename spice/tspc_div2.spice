* TSPC divide by 2
.subckt tspc_div2 clk rst_n out vdd_logic vss

* Junction areas and perimeters are left unset, so the kit models derive them from w and ng.

* sample q_b into x
* Reset pulls x_p and q_b high and x follows while clk is low, so clk may keep running in reset.
* xn_k and the reset pullup keep x_p driven, so clk edges cannot lift it above the supply.
* near-minimum fets, 125 MHz leaves ample timing margin
xp_a x_p q_b vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xp_b x clk x_p vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xn_a x q_b x_n vss sg13_lv_nmos w=0.3u l=0.13u
xn_b x_n rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xn_k x_p q_b x_n vss sg13_lv_nmos w=0.15u l=0.13u
xp_r x_p rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
* holds x high in reset also while clk rests high, when x would otherwise keep its charge alone
xp_x x rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u

* evaluate y on the rising clk edge
xp_c y clk vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u
xn_c y x y_n vss sg13_lv_nmos w=0.4u l=0.13u
xn_d y_n clk vss vss sg13_lv_nmos w=0.4u l=0.13u

* drive q_b while clk is high
xp_e q_b y vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u
xn_e q_b clk q_b_n vss sg13_lv_nmos w=0.3u l=0.13u
xn_f q_b_n y vss vss sg13_lv_nmos w=0.3u l=0.13u
* holds the stack node below q_b at vdd_logic in reset, where clk edges would pump it
xp_n q_b_n rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=0.13u
xp_s q_b rst_n vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u

* drive out
* one logic input and about 50 um of wire
xp_o out q_b vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u
xn_o out q_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* wire estimates
* inside the flop, about 3 um
cwire_x x vss 2.3f
cwire_y y vss 2.3f
cwire_q_b q_b vss 2.5f

* local clock and reset stubs, about 10 um
cwire_clk clk vss 3f
cwire_rst_n rst_n vss 3f

* to the counter, about 50 um
cwire_out out vss 7f
.ends
