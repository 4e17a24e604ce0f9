# ----------------------------------------------------------------------------
# constraint.sdc    decimator timing constraints
# ----------------------------------------------------------------------------

# Clock
set period 3876.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port environment
# The ports face the comparator latch, the clock generator and the
# integrator switch drivers, which are small inverters with about 10 fF of
# gate and wire each, so an inv_2 drives every input and 10 fF loads every
# output.
set inputs  [get_ports {START BIT RST_N}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK START BIT RST_N}]
set_load 0.010 $outputs

# Port budgets
# The neighbours settle well inside 10% of the period after a clock edge
# (BIT about 20 ns after the strobe), and a -min of 0 keeps the hold and
# removal checks at every port against the propagated clock.
set io_delay [expr {0.1 * $period}]
set_input_delay  -clock CLK -max $io_delay $inputs
set_input_delay  -clock CLK -min 0.0       $inputs
set_output_delay -clock CLK -max $io_delay $outputs
set_output_delay -clock CLK -min 0.0       $outputs
