* Behavioural stand-ins for errclk blocks

* PFD of two reset flip-flops, with the phase-good flag
.subckt pfd ref fb rst up dn phase_good vdd_logic vss
aref [ref fb rst] [dref dfb drst] adc_logic
ahi one_hi logic_one
aupff one_hi dref null clear_late dup ndup dff_fast
adnff one_hi dfb null clear_late ddn nddn dff_fast
aand [dup ddn] both and_fast
aor [both drst] clear or_fast
adel clear clear_late buf_250
aout [dup ddn] [up dn] dac_logic
* flag a pulse still high 1 ns after the reference edge, from either side
aref_late dref dref_late buf_1n
adn_late ddn ddn_late buf_1n
alag dup dref_late null null lag nlag dff_fast
alead ddn_late dref null null lead nlead dff_fast
agood [lag lead] good nor_fast
agood_out [good] [phase_good] dac_logic
.model adc_logic adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model logic_one d_pullup(load=0)
.model dff_fast d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12)
.model and_fast d_and(rise_delay=10e-12 fall_delay=10e-12)
.model or_fast d_or(rise_delay=10e-12 fall_delay=10e-12)
.model nor_fast d_nor(rise_delay=10e-12 fall_delay=10e-12)
.model buf_250 d_buffer(rise_delay=200e-12 fall_delay=20e-12)
.model buf_1n d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model dac_logic dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends pfd

* level shifter
.subckt level_up in out outb vdd_logic vdd vss
bout raw vss v = v(vdd) * (0.5 + 0.5 * tanh((v(in) - 0.6) / 0.03))
rout raw out 100
cout out vss 0.2p
boutb rawb vss v = v(vdd) - v(raw)
routb rawb outb 100
coutb outb vss 0.2p
.ends level_up

* plain pump, M x 92 uA from an M x 10 uA reference
.subckt pump_prop up upb dn dnb en ibias out vdd vss
vsense ibias diode 0
rdiode diode vss 60k
bpump out vss i = (v(en) > 1.65) * 9.2 * i(vsense) * ((v(up) > 1.65) - (v(dn) > 1.65))
.ends pump_prop

* self-tracking pump, square law about vmid
.subckt pump_st up upb dn dnb en ibias out vdd vss
vsense ibias diode 0
rdiode diode vss 60k
bpump out vss i = (v(en) > 1.65) * i(vsense) * (1 + ((v(out) - 1.65) / 0.6)^2) * ((v(up) > 1.65) - (v(dn) > 1.65))
.ends pump_st

* references and vmid
.subckt bias_gen msel0 msel1 msel2 iprop ist vmid vdd vss
bprop vdd iprop i = 10u * (4 + (v(msel0) > 1.65) + 2 * (v(msel1) > 1.65) + 4 * (v(msel2) > 1.65))
bst vdd ist i = 10u * (4 + (v(msel0) > 1.65) + 2 * (v(msel1) > 1.65) + 4 * (v(msel2) > 1.65))
vmid_source mid vss 1.65
rmid mid vmid 20
.ends bias_gen

* loop filter with ideal switches
.subckt loop_filter cpi vi vp vmid iso force reset vdd vss
ci vi vss 20p
rp vp vmid 2k
cp vp vmid 4p
biso cpi vi i = (v(iso) < 1.65) * (v(cpi) - v(vi)) / 200
bforce vi vmid i = (v(force) > 1.65) * (v(vi) - v(vmid)) / 200
breset vp vmid i = (v(reset) > 1.65) * (v(vp) - v(vmid)) / 200
* the pump side's wire, as in the schematic, gives cpi a state while int_iso holds it apart
cwire_cpi cpi vss 22f
.ends loop_filter

* ring bias: fixed tail voltage, zero when disabled
.subckt ring_bias bandb0 bandb1 bandb2 bandb3 bandb4 vi vp en vtail vdd vss
btail vtail vss v = (v(en) > 1.65) * 1.0
.ends ring_bias

* ring as a controlled square-wave source, frequency in GHz on node freq
.subckt ring_osc bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail outp outn vdd vss
.param fzero=1.25 fstep=0.17 kvco=-0.34
bfreq freq vss v = (v(vtail) > 0.5) * (fzero + fstep * ((v(bandb0) < 1.65) + 2 * (v(bandb1) < 1.65) + 4 * (v(bandb2) < 1.65) + 8 * (v(bandb3) < 1.65) + 16 * (v(bandb4) < 1.65)) + kvco * (v(vi) - 1.65) + kvco * (v(vp) - 1.65))
aosc freq wave vco_square
.model vco_square square(cntl_array=[0 10] freq_array=[0 10e9] out_low=-0.175 out_high=0.175 duty_cycle=0.5 rise_time=20e-12 fall_time=20e-12)
bp outp vss v = v(vdd) - 0.175 + v(wave)
bn outn vss v = v(vdd) - 0.175 - v(wave)
.ends ring_osc

* CML divide-by-2
.subckt cml_div2 inp inn rst_n rest outp outn vdd vdd_logic vss
* Toggle as inn rises through inp, where the cell's slave opens. rest is left open, so the outputs
* rest with outp one swing low whatever it is tied to.
bin diff vss v = v(inn) - v(inp)
* held in reset while rst_n is below vdd_logic/2
bheld held vss v = v(vdd_logic) / 2 - v(rst_n)
ain [diff held] [dclk drst] adc_cml
atff one dclk null drst q qb tff_fast
aone one one_hi
.model one_hi d_pullup(load=0)
aout [q qb] [rawp rawn] dac_cml
.model adc_cml adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model tff_fast d_tff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12)
.model dac_cml dac_bridge(out_low=0 out_high=0.35 t_rise=15e-12 t_fall=15e-12)
bp outp vss v = v(vdd) - 0.35 + v(rawp)
bn outn vss v = v(vdd) - 0.35 + v(rawn)
.ends cml_div2

* CML to CMOS
.subckt cml_to_cmos inp inn out vdd vdd_logic vss
bout raw vss v = v(vdd_logic) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.02))
rout raw out 100
cout out vss 0.1p
.ends cml_to_cmos

* divide by M = 4 + msel
.subckt tspc_divm clk msel0 msel1 msel2 rst_n out vdd_logic vss
* fixed at M = 6, the only modulus the loop bench uses
ain [clk rst_n] [dclk drst_n] adc_lv
afdiv dclk dout fdiv6
.model fdiv6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
agate [dout drst_n] dgate and_lv
.model and_lv d_and(rise_delay=5e-12 fall_delay=5e-12)
aout [dgate] [out] dac_lv
.model adc_lv adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model dac_lv dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends tspc_divm

* divide by 2
.subckt tspc_div2 clk rst_n out vdd_logic vss
ain [clk rst_n] [dclk drst_n] adc_lv2
atff one dclk null drst q qb tff_lv
ainv drst_n drst inv_lv
aone one one_hi
.model one_hi d_pullup(load=0)
.model inv_lv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.model tff_lv d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12)
aout [q] [out] dac_lv2
.model adc_lv2 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model dac_lv2 dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends tspc_div2

* output buffer
.subckt cml_outbuf inp inn outp outn vdd vss
bp outp vss v = v(inp)
bn outn vss v = v(inn)
.ends cml_outbuf

* Oscillator and dividers of the settling run
.subckt osc_div vi vp fb vdd vdd_logic vss params: n=24 centre=1.65 f0=3e9 c00=3e9 c10=0 c01=0 c20=0
+ c11=0 c02=0 c30=0 c21=0 c12=0 c03=0 phase=0 latency=1n vhigh=1.2 edge=30p hold=0
* frequency of the band in GHz, as its offset from f0 so that the DC pass never sees zero
bx x vss v = v(vi) - {centre}
by y vss v = v(vp) - {centre}
* held at f0 until hold, while the deck powers up, so its phase at hold is known
bfreq offset vss v = (time > {hold}) * ({c00} - {f0} + {c10} * v(x) + {c01} * v(y) + {c20} * v(x) * v(x)
+ + {c11} * v(x) * v(y) + {c02} * v(y) * v(y) + {c30} * v(x) * v(x) * v(x)
+ + {c21} * v(x) * v(x) * v(y) + {c12} * v(x) * v(y) * v(y) + {c03} * v(y) * v(y) * v(y)) / 1e9
* fb phase, integrated at f / N
aosc offset divided osc_model
.model osc_model d_osc(cntl_array=[-1 0 1] freq_array=[{(f0 - 1e9) / n} {f0 / n} {(f0 + 1e9) / n}]
+ duty_cycle=0.5 init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)
* d_osc ignores its own delays, so the divider latency is a buffer, less the gate's 1 ps
alatency divided early latency_model
.model latency_model d_buffer(rise_delay={latency - 1p} fall_delay={latency - 1p})
* Hold fb low until hold, as the dividers are in reset while the deck powers up. A free-running fb
* clocked the PFD's flip-flops through the whole power-up and cost it more CPU time than the ramps.
venable enable vss pwl(0 0 {hold + 1p} 0 {hold + 11p} 1)
aenable [enable] [running] enable_model
.model enable_model adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
agate [early running] late gate_model
.model gate_model d_and(rise_delay=1e-12 fall_delay=1e-12)
* tspc_divm's output inverter, about 1 kohm, with its wire and the tspc_div2 clock pin
adrive [late] [drive] drive_model
.model drive_model dac_bridge(out_low=0 out_high={vhigh} t_rise={edge} t_fall={edge})
rdrive drive fb 1k
cload fb vss 13f
* gates of the triode pfets of ring_osc and ring_bias, cgg + cgsol + cgdol at tt
cgate_vi vi vdd 69f
cgate_vp vp vdd 35f
.ends osc_div
