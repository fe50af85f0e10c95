* ==============================================================================
* bias.sp -- resistor-referenced bias for the slice
* ==============================================================================

.subckt bias vdd vss nbias

* ------------------------------------------------------------------------------
* Reference leg
* ------------------------------------------------------------------------------

* About 10 uA per fin at tt. Eight fins rather than four halve the impedance
* of nbias, which fans out to every tail in the slice.
Rref  vdd    nbias  {3.75k*rscale}
Nref  nbias  nbias  vss  vss  nmos_lvt l=20n nfin=8  $ 80 uA, 10 uA per fin at tt

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Tail drains swing with the data and couple into nbias through their gate
* capacitance. 1 pF keeps that ripple well under a millivolt at 6 GHz.
Cdecouple  nbias  vss  {1p*cscale}
Cw_nbias   nbias  vss  {cwire}

.ends bias
