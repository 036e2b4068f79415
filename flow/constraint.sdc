# ==============================================================================
# constraint.sdc -- timing of the dewrx sequencer at 200 MHz
# ==============================================================================
current_design dewrx_seq

set clk_period 5.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# clk and sym come from the receiver's and2 gates, pd from the chip's buffer
# and cmp from the comparator's output inverter. win and dump drive the
# receiver's buf_2 drivers, the other outputs leave the macro.
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports {clk sym}]
set_driving_cell -lib_cell sg13g2_buf_1  -pin X [get_ports {pd cmp}]
set_load 0.025 [get_ports {win dump}]
set_load 0.015 [get_ports {data valid ready}]
set_max_fanout 8 [current_design]

# Inputs
# sym and pd change while clk is low, so they count from the falling edge.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {sym pd}]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports {sym pd}]

# cmp settles within the comparator's 4 ns budget after the window closes, and
# moves no sooner than 0.5 ns after an edge, through dump and the analog chain.
set_input_delay -clock clk -max 4.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# Outputs
set_output_delay -clock clk -max 1.0 [get_ports {win dump data valid ready}]
set_output_delay -clock clk -min 0.0 [get_ports {win dump data valid ready}]
