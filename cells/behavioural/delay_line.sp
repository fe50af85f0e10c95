* ==============================================================================
* delay_line.sp -- behavioural view of the delay line, not signed off
* ==============================================================================

.subckt delay_line clk_in clk0 clk180 dly5 dly4 dly3 dly2 dly1 dly0 vdd vss

* RC delay whose resistance follows the code, about 1.5 ps a step
Br   clk_in a I = (v(clk_in)-v(a))/(2.9k + 216*(32*u(v(dly5)-{vdd/2}) + 16*u(v(dly4)-{vdd/2})
+ + 8*u(v(dly3)-{vdd/2}) + 4*u(v(dly2)-{vdd/2}) + 2*u(v(dly1)-{vdd/2}) + u(v(dly0)-{vdd/2})))
Ca   a vss 10f
Bp   p vss V = {vdd/2}*(1 + tanh(40*(v(a)-{vdd/2})))
Bn   n vss V = {vdd/2}*(1 - tanh(40*(v(a)-{vdd/2})))
Rp   p clk0 1k
Rn   n clk180 1k
Cp   clk0 vss 2f
Cn   clk180 vss 2f
.ends delay_line
