# Sequencer constraints

current_design sawcol_seq

# Constrain for the 8 MHz clock of the stretch row, which covers 4 MHz
set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Drive the inputs from a register elsewhere on the same clock, through a
# kit buffer. The reset is sampled as data, so it is timed like the speed
# pin, which the synchroniser takes.
set inputs [get_ports {rst_n fast}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs

# Load each phase with a kit buffer's input and its wire to the column
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_max_transition 1.5 [current_design]
