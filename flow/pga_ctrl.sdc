# ----------------------------------------------------------------------
# pga_ctrl.sdc  Timing constraints of the PGA controller
# ----------------------------------------------------------------------
current_design pga_ctrl

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Ports
# Tester and on-die analog pins act well inside the cycle, so 20% of it each way, 20 fF and 0.2 ns edges bound them.
set inputs [get_ports {rst_n test_en gain[*] hold[*]}]
set_input_delay      20   -clock clk $inputs
set_output_delay     20   -clock clk [all_outputs]
set_input_transition 0.2  [all_inputs]
set_load             0.02 [all_outputs]

# The gain decode is combinational, so gain to sel must fit in the 60 ns
# between the two delays. rst_n and test_en also clear the sequencer
# through RESET_B. The tester moves them on its own clock, so their release
# is timed as recovery and removal at clk, as the tool does by default.
