* ==============================================================================
* ctle.sp -- behavioural view of the CTLE, not signed off
* ==============================================================================

.subckt ctle in vref outp outn cal_short ctle_code2 ctle_code1 ctle_code0 nbias vdd vss
.param cm = 0.48

* calibration short, 200 ohm when on
Bcal in vref I = (v(in)-v(vref))/200*u(v(cal_short)-{vdd/2})

* zero and pole set by the code: DC gain falls 1.1 dB a step, HF gain stays 1
Bx   a vss V = v(in)-v(vref)
Bz   a b   I = (v(a)-v(b))/(1k*(1/pow(10, -1.1/20*(4*u(v(ctle_code2)-{vdd/2})
+ + 2*u(v(ctle_code1)-{vdd/2}) + u(v(ctle_code0)-{vdd/2}))) - 1) + 1e-3)
Cz   a b   55f
Rb   b vss 1k

* output pole near 15 GHz
Bp   p vss V = {cm} + 0.5*v(b)
Bn   n vss V = {cm} - 0.5*v(b)
Rp   p outp 1k
Rn   n outn 1k
Cp   outp vss 10.6f
Cn   outn vss 10.6f
.ends ctle
