# ============================================================================
# constraint.sdc  Clock, ports and derate of the self-test sequencer
# ============================================================================
current_design seq

set clk_period 50.0
set port_delay 10.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# START, SAT and RSTN are asynchronous and enter through synchronisers, so
# their input delay only bounds the wire from the analog side
set_input_delay  $port_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $port_delay -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
