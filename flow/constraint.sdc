# Wake sequencer: 10 MHz clock, asynchronous power-down, one combinational port path

current_design wake_sequencer

create_clock -name clk -period 100 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd row_rst}]
set_load 0.01 [all_outputs]

# pd sets and resets the flops asynchronously and gates the clock. Its
# release passes the two-stage synchroniser in the RTL, so no path from it is
# timed.
set_false_path -from [get_ports pd]

# row_rst reaches rst through one mux (rst = ready ? row_rst : 1). The column
# controller launches row_rst from a flop on this clock and rst drives only the
# reset switch's buffer, so 20 ns on each side is far more than either needs
# and still leaves 60 ns of the period to the mux.
set_input_delay 20 -clock clk [get_ports row_rst]
set_output_delay 20 -clock clk [all_outputs]
