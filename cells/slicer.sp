* ==============================================================================
* slicer.sp -- trimmed StrongARM data slicer with SR latch
* ==============================================================================

.subckt slicer inp inn clk q qb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias vdd vss

* nbias is on the port list of every slicer and is not used here.

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* The StrongARM's clock edge pulls about 150 mV of common mode out of its input
* pair's gates. The preamplifier takes that kick on amp_p and amp_n, and the
* summer outputs keep well under a millivolt of it. The two tails with
* Ramp_degen between the sources leave no DC drop across the degeneration.
Namp_p         cascode_n     inp           amp_source_p  vss  nmos_slvt l=20n nfin=32  $ 7 mV threshold sigma, near the summer load of the StrongARM pair it replaces
Namp_n         cascode_p     inn           amp_source_n  vss  nmos_slvt l=20n nfin=32  $ matched to Namp_p
Ncascode_p     amp_n         cascode_bias  cascode_n     vss  nmos_slvt l=20n nfin=32  $ holds the pair's drain within about 20 mV through the kick
Ncascode_n     amp_p         cascode_bias  cascode_p     vss  nmos_slvt l=20n nfin=32  $ matched to Ncascode_p
Ramp_degen     amp_source_p  amp_source_n  {400*rscale}                                $ gain 1.7 to 2.3; 1.2 kohm left the trim short of 4.5 sigma
Namp_tail_p    amp_source_p  amp_bias      vss           vss  nmos_slvt l=20n nfin=24  $ 72 uA at 3 uA/fin, saturated with the summer at 0.42 V at ss_cold
Namp_tail_n    amp_source_n  amp_bias      vss           vss  nmos_slvt l=20n nfin=24  $ matched to Namp_tail_p
Ramp_load_p    vdd           amp_p         {2k*rscale}                                 $ amp_p at 0.53 to 0.58 V, 0.17 V across the cascodes
Ramp_load_n    vdd           amp_n         {2k*rscale}                                 $ matched to Ramp_load_p

* own resistor-referenced bias
Ramp_bias      vdd           amp_bias      {19.2k*rscale}                              $ about 24 uA at tt
Namp_bias      amp_bias      amp_bias      vss           vss  nmos_slvt l=20n nfin=8   $ 24 uA, a third of a tail
Camp_bias      amp_bias      vss           {300f*cscale}

* Cascode gates at 0.87 vdd. With them at vdd the cascodes sat in triode
* under the loads' drop and passed most of the kick.
Rcascode_up    vdd           cascode_bias  {26k*rscale}                                $ 0.87 of vdd with Rcascode_down, 3.5 uA
Rcascode_down  cascode_bias  vss           {174k*rscale}
Ccascode_bias  cascode_bias  vss           {100f*cscale}                               $ holds the gates against the kick through Cgs

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* The trim pair has its own tail. On a shared tail it turns on before or after
* the input pair by an amount set by the two common modes, and its weight then
* follows the summer's output common mode (a factor of 2.6 over 0.43 to 0.55 V).
Ntail       tail       clk     vss   vss  nmos_slvt l=20n nfin=24   $ pulls the common source down within a few ps
Ntrim_tail  trim_tail  clk     vss   vss  nmos_slvt l=20n nfin=45   $ same fins per pair fin as Ntail
Nin_p     int_p  amp_p   tail       vss  nmos_slvt l=20n nfin=32   $ 32 fins hold the pair's offset sigma near 10 mV
Nin_n     int_n  amp_n   tail       vss  nmos_slvt l=20n nfin=32   $ matched to Nin_p
Ntrim_p   int_p  trim_p  trim_tail  vss  nmos_slvt l=20n nfin=60   $ 1.9 times the input pair, for the range at the summer after the preamplifier's gain
Ntrim_n   int_n  trim_n  trim_tail  vss  nmos_slvt l=20n nfin=60   $ matched to Ntrim_p
Ncross_p  out_p  out_n   int_p vss  nmos_slvt l=20n nfin=32   $ regeneration; at 8 fins its mismatch was the largest share of the offset
Ncross_n  out_n  out_p   int_n vss  nmos_slvt l=20n nfin=32   $ matched to Ncross_p
Nload_p   out_p  out_n   vdd   vdd  pmos_slvt l=20n nfin=8    $ restores the losing output to vdd
Nload_n   out_n  out_p   vdd   vdd  pmos_slvt l=20n nfin=8    $ matched to Nload_p
Nreset_p  out_p  clk     vdd   vdd  pmos_slvt l=20n nfin=4    $ precharge within the 83 ps reset phase
Nreset_n  out_n  clk     vdd   vdd  pmos_slvt l=20n nfin=4    $ matched to Nreset_p
Nclear_p  int_p  clk     vdd   vdd  pmos_slvt l=20n nfin=4    $ precharges the integration node in the reset phase
Nclear_n  int_n  clk     vdd   vdd  pmos_slvt l=20n nfin=4    $ matched to Nclear_p

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* One stage: each StrongARM output pulls its own latch output up directly and,
* through a small inverter, pulls the other one down.
Ninv_p_dn  set_p  out_p  vss  vss  nmos_slvt l=20n nfin=1   $ inverter drives only one pull-down
Ninv_p_up  set_p  out_p  vdd  vdd  pmos_slvt l=20n nfin=2   $ balanced with Ninv_p_dn
Ninv_n_dn  set_n  out_n  vss  vss  nmos_slvt l=20n nfin=1   $ matched to Ninv_p_dn
Ninv_n_up  set_n  out_n  vdd  vdd  pmos_slvt l=20n nfin=2   $ matched to Ninv_p_up
Npull_q    q      out_p  vdd  vdd  pmos_slvt l=20n nfin=8   $ drives the tap pair gates and the wire
Npull_qb   qb     out_n  vdd  vdd  pmos_slvt l=20n nfin=8   $ matched to Npull_q
Npush_q    q      set_n  vss  vss  nmos_slvt l=20n nfin=4   $ three times the PMOS drive per fin
Npush_qb   qb     set_p  vss  vss  nmos_slvt l=20n nfin=4   $ matched to Npush_q
Nkeep_q_dn  q   qb  vss  vss  nmos_slvt l=20n nfin=1        $ weak keeper, overridden by the drivers
Nkeep_q_up  q   qb  vdd  vdd  pmos_slvt l=20n nfin=1        $ weak keeper
Nkeep_qb_dn qb  q   vss  vss  nmos_slvt l=20n nfin=1        $ weak keeper
Nkeep_qb_up qb  q   vdd  vdd  pmos_slvt l=20n nfin=1        $ weak keeper

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* R-2R ladder driven straight from the code bits, which therefore see 400 k
* loads. trim_n moves by 0.40*vdd/256 a code and trim_p sits at the code-128
* point through the same network, both near 0.79*vdd where the trim pair is
* velocity saturated.
Rterm     trim_rung0  vss         {400k*rscale}
Rbit0     trim0       trim_rung0  {400k*rscale}
Rrung01   trim_rung0  trim_rung1  {200k*rscale}
Rbit1     trim1       trim_rung1  {400k*rscale}
Rrung12   trim_rung1  trim_rung2  {200k*rscale}
Rbit2     trim2       trim_rung2  {400k*rscale}
Rrung23   trim_rung2  trim_rung3  {200k*rscale}
Rbit3     trim3       trim_rung3  {400k*rscale}
Rrung34   trim_rung3  trim_rung4  {200k*rscale}
Rbit4     trim4       trim_rung4  {400k*rscale}
Rrung45   trim_rung4  trim_rung5  {200k*rscale}
Rbit5     trim5       trim_rung5  {400k*rscale}
Rrung56   trim_rung5  trim_rung6  {200k*rscale}
Rbit6     trim6       trim_rung6  {400k*rscale}
Rrung67   trim_rung6  trim_n      {200k*rscale}
Rbit7     trim7       trim_n      {400k*rscale}
Rlift_n   vdd         trim_n      {135.6k*rscale}
Rsink_n   trim_n      vss         {8meg*rscale}

Rmid_up   vdd         trim_p      {400k*rscale}
Rmid_dn   trim_p      vss         {400k*rscale}
Rlift_p   vdd         trim_p      {135.6k*rscale}
Rsink_p   trim_p      vss         {8meg*rscale}

* kickback filters
Chold_p   trim_p  vss  {100f*cscale}
Chold_n   trim_n  vss  {100f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_amp_p          amp_p          vss  {cwire*wirefactor}
Cw_amp_n          amp_n          vss  {cwire*wirefactor}
Cw_cascode_p      cascode_p      vss  {cwire*wirefactor}
Cw_cascode_n      cascode_n      vss  {cwire*wirefactor}
Cw_amp_source_p   amp_source_p   vss  {cwire*wirefactor}
Cw_amp_source_n   amp_source_n   vss  {cwire*wirefactor}
Cw_amp_bias       amp_bias       vss  {cwire*wirefactor}
Cw_cascode_bias   cascode_bias   vss  {cwire*wirefactor}
Cw_tail        tail        vss  {cwire*wirefactor}
Cw_trim_tail   trim_tail   vss  {cwire*wirefactor}
Cw_int_p       int_p       vss  {cwire*wirefactor}
Cw_int_n       int_n       vss  {cwire*wirefactor}
Cw_out_p       out_p       vss  {cwire*wirefactor}
Cw_out_n       out_n       vss  {cwire*wirefactor}
Cw_set_p       set_p       vss  {cwire*wirefactor}
Cw_set_n       set_n       vss  {cwire*wirefactor}
Cw_trim_p      trim_p      vss  {cwire*wirefactor}
Cw_trim_n      trim_n      vss  {cwire*wirefactor}
Cw_trim_rung0  trim_rung0  vss  {cwire*wirefactor}
Cw_trim_rung1  trim_rung1  vss  {cwire*wirefactor}
Cw_trim_rung2  trim_rung2  vss  {cwire*wirefactor}
Cw_trim_rung3  trim_rung3  vss  {cwire*wirefactor}
Cw_trim_rung4  trim_rung4  vss  {cwire*wirefactor}
Cw_trim_rung5  trim_rung5  vss  {cwire*wirefactor}
Cw_trim_rung6  trim_rung6  vss  {cwire*wirefactor}

.ends slicer
