current_design crivet_test_ctrl

# CLOCK
create_clock -name sck -period 50.0 [get_ports TST_SCK]
set_clock_uncertainty -setup 0.2 [get_clocks sck]
set_clock_uncertainty -hold 0.05 [get_clocks sck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks sck]
}

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {TST_SCK TST_CSB TST_SDI RST_N}]
set_load 0.010 [all_outputs]

# SERIAL INPUTS
# The tester changes TST_SDI and TST_CSB on the falling edge of TST_SCK, so both are timed from that edge
# with up to 5 ns of its own delay. TST_CSB also clears frame_open asynchronously, and the same delays
# time that clear by recovery and removal against the next rising edge.
set_input_delay -clock sck -clock_fall -max 5.0 [get_ports {TST_SDI TST_CSB}]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports {TST_SDI TST_CSB}]

# RESET
# RST_N is driven at its pin and must be applied and released while TST_SCK stands still, so no clock edge
# is timed against it.
set_false_path -from [get_ports RST_N]

# OUTPUTS
# test_en and sel drive the level shifters, which the analog benches time in microseconds. The budget of
# a fifth of the period keeps the registers close to the ports.
set_output_delay -clock sck -max 10.0 [all_outputs]
set_output_delay -clock sck -min 0.0 [all_outputs]
