# errclk controller constraints

source /opt/signoff/sdc.tcl

# reference clock
set ref_period 8.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fb2 clock
# Band search can visit band 31 at typical, about 6.5 GHz, and the dividers must count 10% above that.
# With N = 16 fb2 then reaches 7.15 GHz / 32 = 223 MHz, constrained here at 250 MHz for margin.
set fb2_period 4.0
create_clock -name fb2 -period $fb2_period [get_ports fb2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# reference-domain ports
set ref_inputs [get_ports {phase_good bus_addr[*] bus_wdata[*] bus_write}]
set ref_outputs [all_outputs]
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 2.0 $ref_inputs
set_input_delay {*}$outside -min 0.1 $ref_inputs
set_output_delay {*}$outside -max 2.0 $ref_outputs
set_output_delay {*}$outside -min 0.0 $ref_outputs

# asynchronous inputs
# rst_n and standby each enter through two reference flops, so only their delay to the first flop is bounded.
set async_inputs [get_ports {rst_n standby}]
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay -ignore_clock_latency $ref_period -from $async_inputs
set_false_path -hold -from $async_inputs

# fb2 handshake
# The request and acknowledge each cross through two flops, and the count is read only after the
# acknowledge has passed them, so every crossing is bounded by one fb2 period and has no hold check.
# The reset reaches the fb2 flops while div_rst_n still holds the dividers, so fb2 is stopped when it is released.
set_max_delay -ignore_clock_latency $fb2_period -from [get_clocks clk_ref] -to [get_clocks fb2]
set_max_delay -ignore_clock_latency $fb2_period -from [get_clocks fb2] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb2]
set_false_path -hold -from [get_clocks fb2] -to [get_clocks clk_ref]
