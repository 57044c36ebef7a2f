# Trim logic constraints

current_design trim_search

# Tester reference at 1 MHz, oscillator below 12.5 MHz at every corner
create_clock -name ref_clk -period 1000.0 [get_ports ref_clk]
create_clock -name clk -period 80.0 [get_ports clk]
set_clock_uncertainty 0.25 [all_clocks]

# The count, gate and handshake cross through synchronisers and a four-phase handshake, so the two clocks are
# never timed against each other
set_clock_groups -asynchronous -group {ref_clk} -group {clk}

# rst_n is asynchronous and released through a synchroniser in each domain
set_false_path -from [get_ports rst_n]

# Tester pins, a fifth of the reference period each side
set tester_inputs [list start load {target_count[*]} {window_length[*]}]
set_input_delay 200.0 -clock ref_clk [get_ports $tester_inputs]
set_output_delay 200.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
