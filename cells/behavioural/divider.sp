* ==============================================================================
* divider.sp -- behavioural view of the divider, not signed off
* ==============================================================================

.subckt divider clk0 clk_3g clk_1g5 vdd vss
Ain  [clk0] [c6] clock_in
Aff1 q1b c6 null null q1 q1b toggle
Aff2 q2b q1 null null q2 q2b toggle
Aout [q1 q2] [clk_3g clk_1g5] drive
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model toggle   d_dff(clk_delay=15p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model drive    dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends divider
