* ==============================================================================
* ctle.sp -- pseudo-differential CTLE, pad against vref
* ==============================================================================

.subckt ctle in vref outp outn cal_short ctle_code2 ctle_code1 ctle_code0 nbias vdd vss

* nbias stays on the port list and is not used here.

* ------------------------------------------------------------------------------
* Input attenuator
* ------------------------------------------------------------------------------

* Compensated 0.75 divider from the pad towards vdd. Taking it to vdd rather
* than vref lifts the low end of the gate swing (0.39 V at ss_cold for a pad
* at 0.296 V), so Nsink_in stays saturated there, and loses less gain than a
* 0.6 divider to vref. The reference side goes through the same ratio
* (gate_ref), so the pad at vref still gives no current in Rdegen.
Rtop    in       gate_in  {500k*rscale}
Ctop    in       gate_in  {235f*cscale}
Rbottom gate_in  vdd      {1.5meg*rscale}
Cbottom gate_in  vss      {63f*cscale}

Rtop_ref    vref      gate_ref  {500k*rscale}
Rbottom_ref gate_ref  vdd       {1.5meg*rscale}
Cgate_ref   gate_ref  vss       {300f*cscale}

* ------------------------------------------------------------------------------
* Input follower
* ------------------------------------------------------------------------------

* The drain is tied to vdd, so the top of the swing cannot push the input
* device out of saturation, and the bias is a current sink rather than a
* resistor, so its gm holds up as the source falls at the low end.
Nfollow  vdd        gate_in  source_in  vss  nmos_slvt l=20n nfin=550  $ low Vgs at 2 uA/fin keeps source_in up at the low end
Nsink_in source_in  sink_bias  vss      vss  nmos_slvt l=20n nfin=320  $ 1 mA at 3 uA/fin, Vdsat near 0.1 V at ss_cold

* Own low-density bias for the sink. The slice's nbias runs at 10 uA/fin
* (Vdsat 0.16 V at ss_cold), which leaves no room under source_in at the low
* end of the swing.
Rsink_bias  vdd        sink_bias  {9.6k*rscale}
Nsink_bias  sink_bias  sink_bias  vss  vss  nmos_slvt l=20n nfin=16  $ 48 uA, a twentieth of the sink
Csink_bias  sink_bias  vss        {500f*cscale}

* ------------------------------------------------------------------------------
* Degeneration and boost
* ------------------------------------------------------------------------------

* Each boost branch is a capacitor in series with a resistor and its switch,
* and each switch is part of its branch resistance. The weights are not binary
* because the boost in dB grows slower than the branch conductance, and they
* are set for steps of about 1.45 dB at tt. The capacitors are large enough
* that every branch is mostly resistive at 6 GHz, so low capacitors (the
* fast-passives crossing) take little of the top code. Ctop sits above the
* plain divider ratio to lift every code by the same amount, so that code 0 is
* just under 0 dB at ss_cold.
Rdegen   source_in   source_ref  {520*rscale}

Cboost0  source_in   boost_cap0  {62f*cscale}
Rboost0  boost_cap0  boost_sw0   {1.88k*rscale}
Nboost0  boost_sw0   ctle_code0  source_ref  vss  nmos_slvt l=20n nfin=30   $ 0.27 kohm on at tt, under a fifth of the branch at ss_hot
Cboost1  source_in   boost_cap1  {105f*cscale}
Rboost1  boost_cap1  boost_sw1   {760*rscale}
Nboost1  boost_sw1   ctle_code1  source_ref  vss  nmos_slvt l=20n nfin=55   $ 0.15 kohm on at tt, a fifth of the branch at ss_hot
Cboost2  source_in   boost_cap2  {220f*cscale}
Rboost2  boost_cap2  boost_sw2   {310*rscale}
Nboost2  boost_sw2   ctle_code2  source_ref  vss  nmos_slvt l=20n nfin=110  $ 75 ohm on at tt, under a quarter of the branch at ss_hot

* The fourth branch is on for codes 6 and 7 only. With three binary branches
* the steps above code 4 shrank to about 0.6 dB at tt, and the top code fell
* short of 6 dB at the fast-hot-low and fast-passives crossings. Two switches
* in series decode the two bits without logic.
Cboost3     source_in   boost_cap3  {200f*cscale}
Rboost3     boost_cap3  boost_sw3   {950*rscale}
Nboost3_hi  boost_sw3   ctle_code2  boost_mid3  vss  nmos_slvt l=20n nfin=120  $ 0.14 kohm on at tt for the pair
Nboost3_lo  boost_mid3  ctle_code1  source_ref  vss  nmos_slvt l=20n nfin=120  $ matched to Nboost3_hi

* A bleed holds each switch node at source_ref. An off switch leaves its node
* on sub-picoamp leakage, and at ss_cold the operating point then converged
* only through ngspice's transient fallback. The bleeds add about 0.01 dB to
* code 0.
Rbleed0     boost_sw0   source_ref  {1meg*rscale}
Rbleed1     boost_sw1   source_ref  {1meg*rscale}
Rbleed2     boost_sw2   source_ref  {1meg*rscale}
Rbleed3     boost_sw3   source_ref  {1meg*rscale}
Rbleed3_mid boost_mid3  source_ref  {1meg*rscale}

* ------------------------------------------------------------------------------
* Common-gate output stage
* ------------------------------------------------------------------------------

* The signal current through Rdegen is taken by the common-gate device, so
* outp rises with the pad while its source stays near gate_ref - Vgs. A
* resistor tail rather than a mirror keeps the output offset of this
* single-sided stage low, because the tail current then depends on Vt only
* through the drop across Rtail. The stage runs at two thirds of the
* follower's current, so Rload can be large for gain while outp stays near
* 0.5 V at ss, where the summer's input pair and tails have room.
Ncommon  outp        gate_ref    source_ref  vss  nmos_slvt l=20n nfin=370  $ 0.67 mA, same density as Nfollow, so no dc current in Rdegen at vref
Rtail    source_ref  vss         {500*rscale}
Rload_p  vdd         outp        {300*rscale}

* ------------------------------------------------------------------------------
* Reference output
* ------------------------------------------------------------------------------

* Quarter-scale copy of the common-gate stage that sets outn at the output
* common mode of outp with the pad at vref.
Nreplica outn        gate_ref    source_rep  vss  nmos_slvt l=20n nfin=92  $ quarter of Ncommon at the same density
Rtail_rep source_rep vss         {2k*rscale}
Rload_n  vdd         outn        {1.2k*rscale}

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
Cw_gate_ref    gate_ref    vss  {cwire}
Cw_sink_bias   sink_bias   vss  {cwire}
Cw_source_in   source_in   vss  {cwire}
Cw_source_ref  source_ref  vss  {cwire}
Cw_source_rep  source_rep  vss  {cwire}
Cw_boost_cap0  boost_cap0  vss  {cwire}
Cw_boost_cap1  boost_cap1  vss  {cwire}
Cw_boost_cap2  boost_cap2  vss  {cwire}
Cw_boost_cap3  boost_cap3  vss  {cwire}
Cw_boost_sw0   boost_sw0   vss  {cwire}
Cw_boost_sw1   boost_sw1   vss  {cwire}
Cw_boost_sw2   boost_sw2   vss  {cwire}
Cw_boost_sw3   boost_sw3   vss  {cwire}
Cw_boost_mid3  boost_mid3  vss  {cwire}
Cw_cal_b       cal_b       vss  {cwire}
Cw_outp        outp        vss  {cwire}
Cw_outn        outn        vss  {cwire}

.ends ctle
