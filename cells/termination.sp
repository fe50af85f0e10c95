* ==============================================================================
* termination.sp -- register-coded termination of the pad to vddterm
* ==============================================================================

.subckt termination pad vddterm vss odt4 odt3 odt2 odt1 odt0

* ------------------------------------------------------------------------------
* Binary legs
* ------------------------------------------------------------------------------

* Leg K is 2^K units of 900 ohm plus its switch, about 1 kohm a unit at tt, so
* 50 ohm needs a code near 20 at tt, 24 at ss_hot and 17 at ff. Every switch
* is sized to one tenth of its resistor at tt, so the legs keep their binary
* ratio over the pad range. The switches are rvt so that the off termination
* leaks about 1 uA at ss_hot, which the calibration short turns into only
* 0.1 mV between the pad and vref.
Nleg4  leg4  odt4  vddterm  vddterm  pmos_rvt  l=20n nfin=1280  $ 6.5 ohm at tt, a tenth of Rleg4
Nleg3  leg3  odt3  vddterm  vddterm  pmos_rvt  l=20n nfin=640   $ a tenth of Rleg3
Nleg2  leg2  odt2  vddterm  vddterm  pmos_rvt  l=20n nfin=320   $ a tenth of Rleg2
Nleg1  leg1  odt1  vddterm  vddterm  pmos_rvt  l=20n nfin=160   $ a tenth of Rleg1
Nleg0  leg0  odt0  vddterm  vddterm  pmos_rvt  l=20n nfin=80    $ 105 ohm at tt, a tenth of Rleg0

Rleg4  leg4  pad  {56.25*rscale}
Rleg3  leg3  pad  {112.5*rscale}
Rleg2  leg2  pad  {225*rscale}
Rleg1  leg1  pad  {450*rscale}
Rleg0  leg0  pad  {900*rscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_leg4  leg4  vss  {cwire}
Cw_leg3  leg3  vss  {cwire}
Cw_leg2  leg2  vss  {cwire}
Cw_leg1  leg1  vss  {cwire}
Cw_leg0  leg0  vss  {cwire}

.ends termination
