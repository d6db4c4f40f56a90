current_design sar

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# on-chip drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en pgood cmp}]
set_load 0.01 [all_outputs]

# The comparator decides on the falling edge and its SR latch holds the result
# through the next rising edge, so cmp is launched by the falling edge with up
# to 100 ns of resolution time.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# en reaches only the asynchronous clear and pgood only the first stage of the
# two-stage synchroniser, so both may change at any time. They are still timed
# from the rising edge, with zero minimum, so that recovery and removal of the
# clear and the synchroniser's first stage are checked.
set_input_delay -clock clk -max [expr 0.2 * $clk_period] [get_ports {en pgood}]
set_input_delay -clock clk -min 0.0 [get_ports {en pgood}]

# The DAC, the replica and the comparator clock gate settle between the rising
# edge and the next comparator decision, so the outputs must be out within
# 100 ns of the rising edge.
set_output_delay -clock clk -max [expr 0.9 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
