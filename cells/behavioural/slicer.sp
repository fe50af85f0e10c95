* ==============================================================================
* slicer.sp -- behavioural view of the data slicer, not signed off
* ==============================================================================

.subckt slicer inp inn clk q qb trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias vdd vss
.param offset = 0 trimstep = 1.5m

Bd   d vss V = v(inp)-v(inn) - {offset} - {trimstep}*(64*u(v(trim6)-{vdd/2}) + 32*u(v(trim5)-{vdd/2})
+ + 16*u(v(trim4)-{vdd/2}) + 8*u(v(trim3)-{vdd/2}) + 4*u(v(trim2)-{vdd/2}) + 2*u(v(trim1)-{vdd/2})
+ + u(v(trim0)-{vdd/2}) - 64)
Aadc [d] [dd] decide
Ack  [clk] [clkd] clock_in
Aff  dd clkd null null qd qbd latch
Aout [qd qbd] [q qb] drive
.model decide   adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model latch    d_dff(clk_delay=35p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model drive    dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends slicer
