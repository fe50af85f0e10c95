* ==============================================================================
* ctle.sp -- pseudo-differential CTLE, pad against vref
* ==============================================================================

.subckt ctle in vref outp outn cal_short ctle_code2 ctle_code1 ctle_code0 nbias vdd vss

* ------------------------------------------------------------------------------
* Input attenuator
* ------------------------------------------------------------------------------

* Compensated 0.6 divider centred on vref. The gate sees 0.6 of the pad swing,
* so its source stays about 0.15 V above vss at the low end of the swing and
* Nsink_in stays saturated. No current flows when in = vref, so the calibration
* short carries none, and vref takes 0.1 uA at either end of the swing. Ctop is
* 7 fF over the plain ratio to cancel the gate capacitance of Nfollow.
Rtop    in       gate_in  {800k*rscale}
Ctop    in       gate_in  {127f*cscale}
Rbottom gate_in  vref     {1.2meg*rscale}
Cbottom gate_in  vss      {80f*cscale}

* ------------------------------------------------------------------------------
* Input follower
* ------------------------------------------------------------------------------

* The drain is tied to vdd, so the top of the swing cannot push the input
* device out of saturation, and the bias is a current sink rather than a
* resistor, so its gm holds up as the source falls at the low end.
Nfollow  vdd        gate_in  source_in  vss  nmos_slvt l=20n nfin=550  $ low Vgs at 2 uA/fin keeps source_in up at the low end
Nsink_in source_in  nbias    vss        vss  nmos_lvt  l=20n nfin=110  $ 1.1 mA, same density as Ncommon

* ------------------------------------------------------------------------------
* Degeneration and boost
* ------------------------------------------------------------------------------

* Each boost branch is a capacitor in series with a resistor and its switch.
* The resistor caps what a branch can add at 6 GHz, which keeps the top codes
* at 6.4 dB or more at ff and the low steps under 1.5 dB at ss_hot, where plain
* capacitors give 1.8 dB. The weights are not binary because the boost in dB
* grows slower than the branch conductance. Each switch is about a third of
* its branch resistance and counts in the weight. Larger switches add enough
* off capacitance to lift code 0 to within 0.1 dB of zero.
Rdegen   source_in   source_ref  {520*rscale}

Cboost0  source_in   boost_cap0  {35f*cscale}
Rboost0  boost_cap0  boost_sw0   {1.68k*rscale}
Nboost0  boost_sw0   ctle_code0  source_ref  vss  nmos_slvt l=20n nfin=16  $ 0.45 kohm on at tt, part of the branch
Cboost1  source_in   boost_cap1  {61f*cscale}
Rboost1  boost_cap1  boost_sw1   {650*rscale}
Nboost1  boost_sw1   ctle_code1  source_ref  vss  nmos_slvt l=20n nfin=32  $ 0.22 kohm on at tt, part of the branch
Cboost2  source_in   boost_cap2  {128f*cscale}
Rboost2  boost_cap2  boost_sw2   {265*rscale}
Nboost2  boost_sw2   ctle_code2  source_ref  vss  nmos_slvt l=20n nfin=64  $ 0.11 kohm on at tt, part of the branch

* ------------------------------------------------------------------------------
* Common-gate output stage
* ------------------------------------------------------------------------------

* The signal current through Rdegen is taken by the common-gate device, so
* outp rises with the pad while its source stays near vref - Vgs. A resistor
* tail rather than a mirror keeps the output offset of this single-sided stage
* near 3 mV rms, because the tail current then depends on Vt only through the
* 0.28 V across Rtail.
Ncommon  outp        vref        source_ref  vss  nmos_slvt l=20n nfin=480  $ same density as Nfollow, so no dc current in Rdegen at vref
Rtail    source_ref  vss         {290*rscale}
Rload_p  vdd         outp        {250*rscale}

* ------------------------------------------------------------------------------
* Reference output
* ------------------------------------------------------------------------------

* Quarter-scale copy of the common-gate stage that sets outn at the output
* common mode of outp with the pad at vref.
Nreplica outn        vref        source_rep  vss  nmos_slvt l=20n nfin=120  $ quarter of Ncommon at the same density
Rtail_rep source_rep vss         {1.17k*rscale}
Rload_n  vdd         outn        {1k*rscale}

* ------------------------------------------------------------------------------
* Calibration short
* ------------------------------------------------------------------------------

* A PMOS because vref is 0.6 to 0.85 of vdd. Its resistance times the leakage
* of the off termination is the error between pad and vref during calibration,
* and its own leakage with the pad high flows into vref in mission mode, so rvt
* fins are used and their number trades the two at about 0.2 mV each.
Ncal_inv_p  cal_b  cal_short  vdd   vdd  pmos_lvt l=20n nfin=2  $ a static control, so a slow edge is fine
Ncal_inv_n  cal_b  cal_short  vss   vss  nmos_lvt l=20n nfin=2  $ a static control, so a slow edge is fine
Ncal        in     cal_b      vref  vdd  pmos_rvt l=20n nfin=200  $ 150 ohm on, 70 nA off at ss_hot

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_gate_in     gate_in     vss  {cwire}
Cw_source_in   source_in   vss  {cwire}
Cw_source_ref  source_ref  vss  {cwire}
Cw_source_rep  source_rep  vss  {cwire}
Cw_boost_cap0  boost_cap0  vss  {cwire}
Cw_boost_cap1  boost_cap1  vss  {cwire}
Cw_boost_cap2  boost_cap2  vss  {cwire}
Cw_boost_sw0   boost_sw0   vss  {cwire}
Cw_boost_sw1   boost_sw1   vss  {cwire}
Cw_boost_sw2   boost_sw2   vss  {cwire}
Cw_cal_b       cal_b       vss  {cwire}
Cw_outp        outp        vss  {cwire}
Cw_outn        outn        vss  {cwire}

.ends ctle
