# Excerpt of the SDC that the flow wrote after the floorplan (2_1_floorplan.sdc of the same run): clocks and the derates
###############################################################################
# Created by write_sdc
###############################################################################
current_design havrix_lane
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1333.3000 [get_ports {clk}]
create_clock -name word_clk0 -period 666.7000 [get_ports {word_clk[0]}]
create_clock -name word_clk1 -period 666.7000 [get_ports {word_clk[1]}]
create_clock -name word_clk2 -period 666.7000 [get_ports {word_clk[2]}]
create_clock -name word_clk3 -period 666.7000 [get_ports {word_clk[3]}]
create_clock -name word_clk4 -period 666.7000 [get_ports {word_clk[4]}]
create_clock -name word_clk5 -period 666.7000 [get_ports {word_clk[5]}]
create_clock -name word_clk6 -period 666.7000 [get_ports {word_clk[6]}]
create_clock -name word_clk7 -period 666.7000 [get_ports {word_clk[7]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
