current_design lna_trim

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CMP settles in the second half of the period, EN and MODE are static during a decision
set_input_delay [expr $clk_period * 0.5] -clock clk [get_ports {CMP MODE[*] EN}]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {TRIM[*] HALF SEL[*] CRST DONE}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
