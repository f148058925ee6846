current_design apprel_ctrl

# CLOCKS
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk  -period 10.0 [get_ports fb_clk]

# Reference jitter and the feedback clock's wander between realignments.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# On-chip variation, so that the flow repairs against the derated timing that it is judged by.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every crossing between the reference and the feedback clock passes a two-flop synchroniser
# (monitor enable, reference toggle, ref_lost). ref_lost also reaches the lock output and the
# status read-back through gates alone, as a level that the reader may see either way at an edge.
set_clock_groups -asynchronous -group ref_clk -group fb_clk

# DRIVERS AND LOADS
# The reference comes from the 1.2 V input buffer and the feedback clock from cml2cmos, both
# about as strong as buf_4. The analog flags leave small converters, and the bus a top-level flop.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ref_clk fb_clk}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp pe_big}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]

# Analog controls go to level_up, swallow_cnt, vctrl_mon, cp and bias, each a few gates behind up
# to 200 um of wire. The bus and the status flags leave the IP for top-level wiring.
set analog_controls [get_ports {band[*] rs[*] preset cp_en bias_en p[*] s[*] code[*] mon_en}]
set ip_outputs      [get_ports {reg_rdata[*] lock cal_fail ref_lost}]
set_load 0.030 $analog_controls
set_load 0.050 $ip_outputs

# REGISTER BUS
# The bus master is a flop on the same reference. It gets 3 ns for its clock to output and wiring,
# and its data may change as early as the reference edge at our port. Read data must be at the
# master 3 ns before the next edge.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock ref_clk -max 3.0 $bus_inputs
set_input_delay  -clock ref_clk -min 0.0 $bus_inputs
set_output_delay -clock ref_clk -max 3.0 $ip_outputs
set_output_delay -clock ref_clk -min 0.0 $ip_outputs

# ANALOG CONTROLS
# The analog blocks see these as levels that settle for many reference cycles, but they are held
# to a synchronous budget so that no bit lags its neighbours by more than a cycle.
set_output_delay -clock ref_clk -max 2.0 $analog_controls
set_output_delay -clock ref_clk -min 0.0 $analog_controls

# ASYNCHRONOUS INPUTS
# cmp and pe_big change at any time and enter two-flop synchronisers. Their wire to the first flop
# is bounded so that metastability gets most of the cycle to resolve, and hold is not checked. The
# zero input delay only gives the bound a start.
set async_flags [get_ports {cmp pe_big}]
set_input_delay -clock ref_clk 0.0 $async_flags
set_max_delay 2.0 -ignore_clock_latency -from $async_flags
set_false_path -hold -from $async_flags

# rst_n is asserted at once and released through each domain's reset synchroniser.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
