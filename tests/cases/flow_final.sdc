# Excerpt of the SDC that the flow wrote after clock tree synthesis (4_cts.sdc of the flow bench run in build/flow_check, 2026-12-21): clocks, one port's delays, a crossing bound and the derates
###############################################################################
# Created by write_sdc
###############################################################################
current_design havrix_lane
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1333.3000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name word_clk0 -period 666.7000 [get_ports {word_clk[0]}]
set_propagated_clock [get_clocks {word_clk0}]
create_clock -name word_clk1 -period 666.7000 [get_ports {word_clk[1]}]
set_propagated_clock [get_clocks {word_clk1}]
create_clock -name word_clk2 -period 666.7000 [get_ports {word_clk[2]}]
set_propagated_clock [get_clocks {word_clk2}]
create_clock -name word_clk3 -period 666.7000 [get_ports {word_clk[3]}]
set_propagated_clock [get_clocks {word_clk3}]
create_clock -name word_clk4 -period 666.7000 [get_ports {word_clk[4]}]
set_propagated_clock [get_clocks {word_clk4}]
create_clock -name word_clk5 -period 666.7000 [get_ports {word_clk[5]}]
set_propagated_clock [get_clocks {word_clk5}]
create_clock -name word_clk6 -period 666.7000 [get_ports {word_clk[6]}]
set_propagated_clock [get_clocks {word_clk6}]
create_clock -name word_clk7 -period 666.7000 [get_ports {word_clk[7]}]
set_propagated_clock [get_clocks {word_clk7}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {slice[7].engine.vref_code[5]$_DFF_PN0_/CLK}] [get_ports {reg_wdata[3]}]
set_input_delay 399.9900 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {slice[7].engine.vref_code[5]$_DFF_PN0_/CLK}] [get_ports {reg_wdata[3]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk}]\
    -to [list [get_clocks {word_clk0}]\
           [get_clocks {word_clk1}]\
           [get_clocks {word_clk2}]\
           [get_clocks {word_clk3}]\
           [get_clocks {word_clk4}]\
           [get_clocks {word_clk5}]\
           [get_clocks {word_clk6}]\
           [get_clocks {word_clk7}]] 666.7000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
