# Boadex sequencer constraints

current_design boadex_seq

# clock from the host
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# en resets at once and its release passes two flops
set_false_path -from [get_ports en]

# drive and load like the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en}]
set_load 0.02 [all_outputs]
set_output_delay 20 -clock clk [all_outputs]

# limit fanout for the electrical checks
set_max_fanout 16 [current_design]
