# Wake sequencer: 10 MHz clock, asynchronous power-down, every timed port path registered

current_design wake_sequencer

create_clock -name clk -period 100 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd row_rst gsel[*]}]
set_load 0.01 [all_outputs]

# pd sets and resets the flops asynchronously and gates the clock. Its
# release passes the two-stage synchroniser in the RTL, so no path from it is
# timed.
set_false_path -from [get_ports pd]

# row_rst and gsel land only on flops, and every output is a flop's Q. The
# column controller launches both from flops on this clock, so they can change
# just after the edge, and the zero minimum delay makes the flow pad its hold
# at our flops. 20 ns is far more than the controller's flop and wire need, and
# 20 ns of output delay still leaves 80 ns of the period for clock to output.
set_input_delay -max 20 -clock clk [get_ports {row_rst gsel[*]}]
set_input_delay -min 0 -clock clk [get_ports {row_rst gsel[*]}]
set_output_delay 20 -clock clk [all_outputs]
