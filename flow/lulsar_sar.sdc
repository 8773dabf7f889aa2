# lulsar SAR logic constraints

current_design lulsar_sar

set clk_period 833.333

create_clock -name clk -period $clk_period [get_ports CLK]

# The flow sources this file again once the tree is built (POST_CTS_TCL),
# and the final timing sets clock_tree_built before reading it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# COMPCLK is CLK gated by evaluate, forwarded to the comparator
create_generated_clock -name compclk -combinational \
    -source [get_ports CLK] [get_ports COMPCLK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator answers while COMPCLK, and so CLK, is low: OUTP and OUTN
# change after the falling edge and are resolved within 300 ns of it (its
# resolve limit is 200 ns), ahead of the rising edge that registers them.
set comparator [get_ports {OUTP OUTN}]
set_input_delay -clock clk -clock_fall -max 300.0 $comparator
set_input_delay -clock clk -clock_fall -min 0.0 $comparator

# RST_N is asynchronous: it clears the reset synchroniser at once and its
# release is taken on the third rising edge. Its bound keeps the two
# synchroniser stages within 10 ns of the pin.
set reset [get_ports RST_N]
set_input_delay -clock clk 0.0 $reset
set_max_delay 10.0 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset

# SAMPLE, DACP and DACN drive the switches and array drivers, and DOUT and
# DRDY the chip's logic: each settles within 20 ns of its rising edge.
set registered [get_ports {SAMPLE DACP[*] DACN[*] DOUT[*] DRDY}]
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] $registered
set_output_delay -clock clk -min 0.0 $registered
