* ==============================================================================
* strobe_rx.sp -- forwarded strobe receiver, differential to CMOS
* ==============================================================================

.subckt strobe_rx wckp wckn clk_out vddterm nbias vdd vss

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------

Rterm_p   vddterm  wckp  {50*rscale}
Rterm_n   vddterm  wckn  {50*rscale}

* ------------------------------------------------------------------------------
* Input amplifier
* ------------------------------------------------------------------------------

Ntail     tail   nbias  vss   vss  nmos_lvt   l=20n nfin=32   $ about 300 uA at tt from the bias mirror
Nin_p     amp_n  wckp   tail  vss  nmos_slvt  l=20n nfin=10   $ about 150 mV at amp_p from the long channel
Nin_n     amp_p  wckn   tail  vss  nmos_slvt  l=20n nfin=10   $ matched to Nin_p
Rload_p   vdd    amp_p  {1.6k*rscale}
Rload_n   vdd    amp_n  {1.6k*rscale}

* ------------------------------------------------------------------------------
* Threshold-centred CMOS conversion
* ------------------------------------------------------------------------------

* amp_p is AC coupled onto the first inverter and biased at that inverter's
* own switching threshold, taken from a diode-connected replica, so that the
* clock crosses exactly at the middle of the received sine. The 100 ps
* coupling time constant lets the bias settle within the first nanosecond.
Ccouple   amp_p   gate    {20f*cscale}
Rbias     thresh  gate    {5k*rscale}
Nref_p    thresh  thresh  vdd   vdd  pmos_slvt  l=20n nfin=1    $ half of Nconv_p, same ratio
Nref_n    thresh  thresh  vss   vss  nmos_slvt  l=20n nfin=1    $ half of Nconv_n, same ratio
Nconv_p   mid     gate    vdd   vdd  pmos_slvt  l=20n nfin=2    $ small, drives only the output stage
Nconv_n   mid     gate    vss   vss  nmos_slvt  l=20n nfin=2    $ equal fins keep the replica ratio
Nout_p    clk_out mid     vdd   vdd  pmos_slvt  l=20n nfin=4    $ drives the delay line input
Nout_n    clk_out mid     vss   vss  nmos_slvt  l=20n nfin=4    $ equal fins keep the replica ratio

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_tail     tail     vss  {cwire}
Cw_amp_p    amp_p    vss  {cwire}
Cw_amp_n    amp_n    vss  {cwire}
Cw_gate     gate     vss  {cwire}
Cw_thresh   thresh   vss  {cwire}
Cw_mid      mid      vss  {cwire}
Cw_clk_out  clk_out  vss  {cwire}

.ends strobe_rx
