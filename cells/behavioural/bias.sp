* ==============================================================================
* bias.sp -- behavioural view of the bias, not signed off
* ==============================================================================

.subckt bias vdd vss nbias
Vref src vss 0.4
Rout src nbias 1k
.ends bias
