* ==============================================================================
* vref.sp -- behavioural view of the reference, not signed off
* ==============================================================================

.subckt vref vref vdd vss vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
Bref src vss V = v(vdd)*(0.6 + 0.25/63*(32*u(v(vref_code5)-{vdd/2}) + 16*u(v(vref_code4)-{vdd/2})
+ + 8*u(v(vref_code3)-{vdd/2}) + 4*u(v(vref_code2)-{vdd/2}) + 2*u(v(vref_code1)-{vdd/2}) + u(v(vref_code0)-{vdd/2})))
Rout src vref 2k
Cdec vref vss 1p
.ends vref
