# HOSIC sequencer constraints
current_design hosic_seq

# Clock at 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Budget the ports against the mean clock arrival
# The ports meet the converter's kit gates on the same die: 3 ns of each 25 ns slot is left to the
# far side, and an input changes no sooner than 0.5 ns after the clock edge.
source /opt/signoff/sdc.tcl
set inputs [get_ports {rst_n start cmphi cmplo}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
