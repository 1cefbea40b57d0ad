current_design ingavar_ctrl

# one tester strobe rise each 200 ns
create_clock -name strobe -period 200 [get_ports strobe]
set_clock_uncertainty -setup 0.2 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# 5 percent on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester drivers and switch loads
set inputs [get_ports {en test gain[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {strobe en test gain[*]}]
set_load 0.02 $outputs

# port delays count from the mean arrival of strobe at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival strobe]

# the tester moves en, test and gain 10 ns to 40 ns after a strobe rise and holds them for the rest of the period
set_input_delay {*}$outside -min 10 $inputs
set_input_delay {*}$outside -max 40 $inputs

# the tester reads done 40 ns before the next strobe rise, and the switches settle well within that
set_output_delay {*}$outside -min 0 $outputs
set_output_delay {*}$outside -max 40 $outputs
