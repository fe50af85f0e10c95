* ==============================================================================
* strobe_rx.sp -- forwarded strobe receiver, differential to CMOS
* ==============================================================================

.subckt strobe_rx wckp wckn wck_en clk_out vddterm nbias vdd vss

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------

Rterm_p   vddterm  wckp  {50*rscale}
Rterm_n   vddterm  wckn  {50*rscale}

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

Nen_p     en_b   wck_en  vdd   vdd  pmos_lvt   l=20n nfin=1
Nen_n     en_b   wck_en  vss   vss  nmos_lvt   l=20n nfin=1

* The tail gate takes nbias, about 0.42 V at ss_cold, through a PMOS, the half
* of a transmission gate that conducts at that level. An NMOS pass with the
* supply on its gate sits near threshold there.
Npass     tgate  en_b    nbias vdd  pmos_slvt  l=20n nfin=8    $ first clk0 edge 0.34 ns after wck_en at ss_cold, 0.50 ns with 4 fins
Nshut     tgate  en_b    vss   vss  nmos_lvt   l=20n nfin=2    $ tail off while disabled
Ctgate    tgate  vss     {20f*cscale}

* ------------------------------------------------------------------------------
* Input amplifier
* ------------------------------------------------------------------------------

* The pair's threshold offset sets the duty cycle of the whole clock path. The
* pads cross at about 6 mV/ps at tt from the long channel, and the spacing
* error is twice the edge shift, so 512 fins a side give 0.8 ps per sigma.
Ntail     tail   tgate  vss   vss  nmos_lvt   l=20n nfin=48   $ six times the bias reference, about 480 uA at tt
Nin_p     amp_n  wckp   tail  vss  nmos_slvt  l=20n nfin=512  $ 2.5 mV sigma across the pair
Nin_n     amp_p  wckn   tail  vss  nmos_slvt  l=20n nfin=512  $ matched to Nin_p
Rload_p   vdd    amp_p  {1k*rscale}
Rload_n   vdd    amp_n  {1k*rscale}

* ------------------------------------------------------------------------------
* Differential to CMOS conversion
* ------------------------------------------------------------------------------

* Self-biased complementary amplifier. Both halves see both inputs, so its
* crossing follows the differential crossing of amp_p and amp_n rather than
* a single-ended threshold. While disabled both inputs sit at vdd and conv is
* pulled low, which also pulls bias and the NMOS tail gate low: no device
* conducts.
Nsb_top   ptop   bias    vdd   vdd  pmos_slvt  l=20n nfin=48   $ tails of the self-biased stage
Nsb_bot   nbot   bias    vss   vss  nmos_slvt  l=20n nfin=40   $ see Nsb_top
Nsb_pp    bias   amp_p   ptop  vdd  pmos_slvt  l=20n nfin=48   $ large for its offset, which the first stage's gain divides
Nsb_pn    conv   amp_n   ptop  vdd  pmos_slvt  l=20n nfin=48   $ matched to Nsb_pp
Nsb_np    bias   amp_p   nbot  vss  nmos_slvt  l=20n nfin=40   $ see Nsb_pp
Nsb_nn    conv   amp_n   nbot  vss  nmos_slvt  l=20n nfin=40   $ matched to Nsb_np
Npark     conv   en_b    vss   vss  nmos_lvt   l=20n nfin=4    $ parks conv low while disabled

* ------------------------------------------------------------------------------
* Gate and output
* ------------------------------------------------------------------------------

Ngate_pa  gated  conv    vdd   vdd  pmos_slvt  l=20n nfin=8
Ngate_pe  gated  wck_en  vdd   vdd  pmos_slvt  l=20n nfin=8
Ngate_na  gated  conv    gmid  vss  nmos_slvt  l=20n nfin=12   $ two in series against one pull-up
Ngate_ne  gmid   wck_en  vss   vss  nmos_slvt  l=20n nfin=12   $ see Ngate_na
Nout_p    clk_out gated  vdd   vdd  pmos_slvt  l=20n nfin=24   $ drives the delay line's 64-fin input stage
Nout_n    clk_out gated  vss   vss  nmos_slvt  l=20n nfin=20   $ equal rise and fall into that load

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_en_b     en_b     vss  {cwire}
Cw_tgate    tgate    vss  {cwire}
Cw_tail     tail     vss  {cwire}
Cw_amp_p    amp_p    vss  {cwire}
Cw_amp_n    amp_n    vss  {cwire}
Cw_ptop     ptop     vss  {cwire}
Cw_nbot     nbot     vss  {cwire}
Cw_bias     bias     vss  {cwire}
Cw_conv     conv     vss  {cwire}
Cw_gated    gated    vss  {cwire}
Cw_gmid     gmid     vss  {cwire}
Cw_clk_out  clk_out  vss  {cwire}

.ends strobe_rx
