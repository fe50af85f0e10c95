# ==============================================================================
# constraint.sdc -- clocks, port delays and crossings of havrix_lane
# ==============================================================================
# Times in ps, loads in fF (the ASAP7 libraries' units).

current_design havrix_lane

set controller_period 1333.3
set word_period       666.7

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $controller_period [get_ports clk]

set word_clocks {}
for {set slice 0} {$slice < 8} {incr slice} {
    create_clock -name word_clk$slice -period $word_period [get_ports "word_clk\[$slice\]"]
    lappend word_clocks word_clk$slice
}

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The controller's budgets count from the mean arrival of clk at the registers once the tree is
# built, because the controller's registers sit at the end of a tree of their own. Before the
# tree they count from the clock port.
source /opt/signoff/sdc.tcl
set controller [at_mean_arrival clk]

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set controller_outputs [get_ports {reg_rdata[*] rx_data[*] rx_valid[*]}]
set slice_outputs [get_ports {odt[*] vref_code[*] ctle_code[*] dly[*] trim_even[*] trim_odd[*] trim_err[*]
                              h1[*] h2[*] level[*] cal_short[*] tap_en[*] err_en[*] wck_en[*]}]

# The register port comes straight from the controller's registers on clk. Its address decode
# fans out to every register of the block and takes most of the cycle, so the controller's
# side is given 30 % of the period. Mission data and read data go back to registers on clk
# with 40 % left to the controller. No hold time is granted either way.
set_input_delay  {*}$controller -max [expr {0.3 * $controller_period}] $register_inputs
set_input_delay  {*}$controller -min 0 $register_inputs
set_output_delay {*}$controller -max [expr {0.4 * $controller_period}] $controller_outputs
set_output_delay {*}$controller -min 0 $controller_outputs

# Codes and controls are static levels to the slices and change only between phases, but they
# are held to the same budget so that no slow path hides behind them.
set_output_delay {*}$controller -max [expr {0.4 * $controller_period}] $slice_outputs
set_output_delay {*}$controller -min 0 $slice_outputs

# Each slice's deserialiser launches its word on the word clock that comes with it, and its
# output register and the wire to the logic take up to 40 % of the word period. These budgets
# count from the clock port: a word clock's tree is two buffers deep, and hold repair pads the
# nine inputs of each slice for it. The flat netlist numbers slice s's word bits 8s to 8s+7.
for {set slice 0} {$slice < 8} {incr slice} {
    set word_inputs [get_ports "eout\[$slice\]"]
    for {set bit [expr {8 * $slice}]} {$bit < 8 * $slice + 8} {incr bit} {
        lappend word_inputs [get_ports "dout\[$bit\]"]
    }
    set_input_delay -clock word_clk$slice -max [expr {0.4 * $word_period}] $word_inputs
    set_input_delay -clock word_clk$slice -min 0 $word_inputs
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The words' clocks are mesochronous with clk and of unknown phase. The Gray pointers cross through
# two-stage synchronisers, and a FIFO entry is read only after its pointer has crossed, so each
# crossing is bounded by one word-clock period of data path and has no hold check.
set_max_delay -ignore_clock_latency $word_period -from [get_clocks $word_clocks] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk] -to [get_clocks $word_clocks]
set_false_path -hold -from [get_clocks $word_clocks] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks $word_clocks]

# Reset is asserted at once and released through each domain's own synchroniser, so it is
# bounded like a crossing and has no removal check.
set_input_delay {*}$controller 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $word_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
