# galmo_controller constraints

create_clock -name clk -period 6.25 [get_ports clk]

set latch_inputs [get_ports {t[*] cm1 cm2}]
set host_inputs [get_ports {start mode rst_n}]

# Ports
# Every non-clock input comes from something about as strong as an inv_2: the latches' SR
# outputs or the host's buffers. Each output sees the first stages of one galmo_drivers pair,
# up to 12 um of gate (track, join, preset), plus the wire to it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.03 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers, once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Latch inputs
# The quantizer and common-mode latches fire on the strobe of tick 0 and are read at the start
# of tick 3, so t, cm1 and cm2 get three ticks counted from the strobe edge, and the hold check
# stays on that edge. They settle within 7.5 ns of it: 2 ns to leave the controller, 0.2 ns of
# drivers and the latch's own 5 ns limit. They change 0.5 ns after it at the earliest.
set_input_delay {*}$outside -max 7.5 $latch_inputs
set_input_delay {*}$outside -min 0.5 $latch_inputs
set_multicycle_path -setup 3 -from $latch_inputs
set_multicycle_path -hold 2 -from $latch_inputs

# Host inputs
# The host launches start, mode and the release of rst_n from its own registers on clk, and
# takes up to 40 % of the tick to get them here.
set_input_delay {*}$outside -max 2.5 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs

# Outputs
# The phases must reach the drivers within 2 ns of the clock edge, so that the switches of a
# tick move together early in it. The host samples code, valid and busy on the next edge,
# which the same budget covers. Neither the drivers nor the host need a hold budget.
set_output_delay {*}$outside -max 4.25 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
