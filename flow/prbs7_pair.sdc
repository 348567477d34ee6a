current_design prbs7_pair

# CLOCKS
# One clock each. The generator sits on the transmitting die and the checker on the receiving die,
# clocked by the transmit clock forwarded through a replica of the transmit path, so the phase
# between them follows the transmit latency (280 to 635 ps over the supply range) and no path
# joins them. Both run at 1 GHz.
set clk_period 1.0
create_clock -name clk_tx -period $clk_period [get_ports clk_tx]
create_clock -name clk_rx -period $clk_period [get_ports clk_rx]

# the two dies' clocks share no path
set_clock_groups -asynchronous -group [get_clocks clk_tx] -group [get_clocks clk_rx]

# Propagated once the flow has built the tree and sources this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The blocks beside each port are clocked from the same tree, so port budgets count from the
# mean clock arrival at the registers (the sign-off command's helper, installed with it) and
# not from the clock pin.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
source /opt/signoff/sdc.tcl
set budget [expr {0.2 * $clk_period}]
set tx [at_mean_arrival clk_tx]
set rx [at_mean_arrival clk_rx]
set_input_delay $budget {*}$tx [get_ports {rst_tx_n gen_en}]
set_output_delay $budget {*}$tx [get_ports din]
set_input_delay $budget {*}$rx [get_ports {rst_rx_n chk_en data}]
set_output_delay $budget {*}$rx [get_ports {lock errors[*]}]
