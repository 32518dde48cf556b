* errclk top level

.subckt errclk ref fb2 phase_good outp outn band0 band1 band2 band3 band4 msel0 msel1 msel2
+ ring_en pump_en int_iso vint_force prop_reset div_rst_n pfd_rst vdd vdd_logic vss

* controls to 3.3 V
xlu_band0 band0 band_h0 bandb0 vdd_logic vdd vss level_up
xlu_band1 band1 band_h1 bandb1 vdd_logic vdd vss level_up
xlu_band2 band2 band_h2 bandb2 vdd_logic vdd vss level_up
xlu_band3 band3 band_h3 bandb3 vdd_logic vdd vss level_up
xlu_band4 band4 band_h4 bandb4 vdd_logic vdd vss level_up
xlu_msel0 msel0 msel_h0 mselb_h0 vdd_logic vdd vss level_up
xlu_msel1 msel1 msel_h1 mselb_h1 vdd_logic vdd vss level_up
xlu_msel2 msel2 msel_h2 mselb_h2 vdd_logic vdd vss level_up
xlu_ring_en ring_en ring_en_h ring_enb_h vdd_logic vdd vss level_up
xlu_pump_en pump_en pump_en_h pump_enb_h vdd_logic vdd vss level_up
xlu_iso int_iso iso_h isob_h vdd_logic vdd vss level_up
xlu_force vint_force force_h forceb_h vdd_logic vdd vss level_up
xlu_reset prop_reset reset_h resetb_h vdd_logic vdd vss level_up

* detector and pumps
xpfd ref fb pfd_rst up dn phase_good vdd_logic vss pfd
xlu_up up up_h upb_h vdd_logic vdd vss level_up
xlu_dn dn dn_h dnb_h vdd_logic vdd vss level_up
xpump_prop up_h upb_h dn_h dnb_h pump_en_h iprop vp vdd vss pump_prop
xpump_st up_h upb_h dn_h dnb_h pump_en_h ist cpi vdd vss pump_st
xbias msel_h0 msel_h1 msel_h2 iprop ist vmid vdd vss bias_gen
xfilter cpi vi vp vmid iso_h force_h reset_h vdd vss loop_filter

* oscillator and output
xring_bias bandb0 bandb1 bandb2 bandb3 bandb4 vi vp ring_en_h vtail vdd vss ring_bias
xring bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail ringp ringn vdd vss ring_osc
xoutbuf ringp ringn outp outn vdd vss cml_outbuf

* feedback dividers
* The first stage rests with div1p one swing low, so the second, clocked from div1n, holds in
* reset and toggles on the first stage's first edge. The second rests mid-swing for cml_to_cmos.
* Both take the 1.2 V reset directly.
xdiv1 ringp ringn div_rst_n div1p div1p div1n vdd vdd_logic vss cml_div2
xdiv2 div1n div1p div_rst_n div2n div2p div2n vdd vdd_logic vss cml_div2
xcmos div2p div2n clk4 vdd vdd_logic vss cml_to_cmos
xdivm clk4 msel0 msel1 msel2 div_rst_n fb vdd_logic vss tspc_divm
xdiv_fb2 fb div_rst_n fb2 vdd_logic vss tspc_div2

.ends errclk
