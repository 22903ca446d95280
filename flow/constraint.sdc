# ascr2r logic constraints

current_design ascr2r_logic

# Clock at 5 MHz
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate every path by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Code and reset from the pins
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports {code[*] rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {code[*] rst_n}]

# Comparator decision
# COMP follows the strobe edge by the comparator's decision time (20 ns at most) and is then
# held by its latch through the precharge, so it is budgeted at a quarter period.
set_input_delay -clock clk -max [expr 0.25 * $period] [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]

# Analog controls through their predrivers
set analog_controls [get_ports {d[*] dn[*] u[*] un[*] trim[*] swap connect comp_clk done}]
set_output_delay -clock clk -max [expr 0.2 * $period] $analog_controls
set_output_delay -clock clk -min 0.0 $analog_controls
set_load 0.02 $analog_controls
