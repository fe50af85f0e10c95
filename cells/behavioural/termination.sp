* ==============================================================================
* termination.sp -- behavioural view of the termination, not signed off
* ==============================================================================

.subckt termination pad vddterm vss odt4 odt3 odt2 odt1 odt0
* odtK low switches on a leg of 2^K units of 1/1.6 kohm
Bterm vddterm pad I = (v(vddterm)-v(pad))/1.6k*(16*u({vdd/2}-v(odt4)) + 8*u({vdd/2}-v(odt3))
+ + 4*u({vdd/2}-v(odt2)) + 2*u({vdd/2}-v(odt1)) + u({vdd/2}-v(odt0)))
Cw pad vss {cwire}
.ends termination
