current_design artpipe_correct

set clk_period 33.333

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT BUDGETS
# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# A stage's bits change in the middle of a clock phase, so each group settles a quarter
# period before the edge that captures it and holds a quarter period after it. Odd stages
# and the flash are captured on the rising edge, even stages on the falling edge.
set rising_capture [get_ports {d[0] d[1] d[4] d[5] d[8] d[9] d[12] d[13] d[14]}]
set falling_capture [get_ports {d[2] d[3] d[6] d[7] d[10] d[11]}]
set_input_delay {*}$outside -max [expr {0.75 * $clk_period}] $rising_capture
set_input_delay {*}$outside -min [expr {0.25 * $clk_period}] $rising_capture
set_input_delay {*}$outside -clock_fall -max [expr {0.75 * $clk_period}] $falling_capture
set_input_delay {*}$outside -clock_fall -min [expr {0.25 * $clk_period}] $falling_capture

# The reset is released in the middle of p1, a quarter period ahead of the falling edge.
set_input_delay {*}$outside -max [expr {0.25 * $clk_period}] [get_ports rst_n]
set_input_delay {*}$outside -min [expr {0.25 * $clk_period}] [get_ports rst_n]

# The code is read a quarter period after the rising edge that loads it.
set_output_delay {*}$outside -max [expr {0.75 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
