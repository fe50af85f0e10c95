* ==============================================================================
* summer.sp -- behavioural view of the summer, not signed off
* ==============================================================================

.subckt summer inp inn outp outn tap1_d tap1_db tap2_d tap2_db
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd vss
.param cm = 0.5 gain = 1.0 h1step = 1.2m h2step = 1.2m

Bh1  h1 vss V = {h1step}*u(v(tap_en)-{vdd/2})*(32*u(v(h1_5)-{vdd/2}) + 16*u(v(h1_4)-{vdd/2})
+ + 8*u(v(h1_3)-{vdd/2}) + 4*u(v(h1_2)-{vdd/2}) + 2*u(v(h1_1)-{vdd/2}) + u(v(h1_0)-{vdd/2}))
Bh2  h2 vss V = {h2step}*u(v(tap_en)-{vdd/2})*(16*u(v(h2_4)-{vdd/2}) + 8*u(v(h2_3)-{vdd/2})
+ + 4*u(v(h2_2)-{vdd/2}) + 2*u(v(h2_1)-{vdd/2}) + u(v(h2_0)-{vdd/2}))
By   y vss V = {gain}*(v(inp)-v(inn)) - v(h1)*(v(tap1_d)-v(tap1_db))/{vdd} - v(h2)*(v(tap2_d)-v(tap2_db))/{vdd}

* output time constant 5 ps
Bp   p vss V = {cm} + 0.5*v(y)
Bn   n vss V = {cm} - 0.5*v(y)
Rp   p outp 1k
Rn   n outn 1k
Cp   outp vss 5f
Cn   outn vss 5f
.ends summer
