* ==============================================================================
* vref.sp -- 6-bit receiver reference, 0.60 to 0.85 of vdd
* ==============================================================================

.subckt vref vref vdd vss vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* vref = vdd*Gtop/(Gtop + Gbottom + sum of legs still on). A code bit high
* turns its leg off, so vref rises with the code and is monotonic whatever the
* leg errors. The step grows with vref, from about 2 mV at code 0 to 4.5 mV at
* code 63 at ff.
Rtop     vdd   vref  {3.3k*rscale}
Rbottom  vref  vss   {19.62k*rscale}

* ------------------------------------------------------------------------------
* Switched legs
* ------------------------------------------------------------------------------

* Every switch has its source on vref, so all of them see the same Vgs and
* their resistance stays one fixed fraction of their leg.
Nleg5  leg5  vref_code5  vref  vdd  pmos_slvt l=20n nfin=32  $ 0.2 kohm against 12.2 kohm
Nleg4  leg4  vref_code4  vref  vdd  pmos_slvt l=20n nfin=16  $ same ratio as Nleg5
Nleg3  leg3  vref_code3  vref  vdd  pmos_slvt l=20n nfin=8   $ same ratio as Nleg5
Nleg2  leg2  vref_code2  vref  vdd  pmos_slvt l=20n nfin=4   $ same ratio as Nleg5
Nleg1  leg1  vref_code1  vref  vdd  pmos_slvt l=20n nfin=2   $ same ratio as Nleg5
Nleg0  leg0  vref_code0  vref  vdd  pmos_slvt l=20n nfin=1   $ 7 kohm against 390 kohm

Rleg5  leg5  vss  {12.2k*rscale}
Rleg4  leg4  vss  {24.4k*rscale}
Rleg3  leg3  vss  {48.8k*rscale}
Rleg2  leg2  vss  {97.6k*rscale}
Rleg1  leg1  vss  {195.2k*rscale}
Rleg0  leg0  vss  {390.4k*rscale}

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* The output resistance is about 2.4 kohm. 3 pF holds the kickback of a full
* swing 6 GHz pattern at the CTLE to under 1 mV peak to peak.
Cdecouple  vref  vss  {3p*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_leg5  leg5  vss  {cwire}
Cw_leg4  leg4  vss  {cwire}
Cw_leg3  leg3  vss  {cwire}
Cw_leg2  leg2  vss  {cwire}
Cw_leg1  leg1  vss  {cwire}
Cw_leg0  leg0  vss  {cwire}

.ends vref
