* ==============================================================================
* error_slicer.sp -- trimmed StrongARM error slicer with level pair
* ==============================================================================

.subckt error_slicer inp inn clk e level5 level4 level3 level2 level1 level0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en nbias vdd vss

* nbias is on the port list of every slicer and is not used here.

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------

* With en low the pass gate opens and Npark holds clk_gate low, so a slicer
* that is powered down stays in reset and none of its devices is clocked.
Nen_inv_p      en_b          en            vdd           vdd  pmos_slvt l=20n nfin=1   $ a static control
Nen_inv_n      en_b          en            vss           vss  nmos_slvt l=20n nfin=1   $ a static control
Npass_n        clk_gate      en            clk           vss  nmos_slvt l=20n nfin=32  $ with Npass_p 2.6 ps of delay into the slicer's clock load at ss_hot, 4.5 ps at 16 fins
Npass_p        clk_gate      en_b          clk           vdd  pmos_slvt l=20n nfin=32  $ passes the high level that Npass_n cannot
Npark          clk_gate      en_b          vss           vss  nmos_slvt l=20n nfin=2   $ holds clk_gate low against leakage

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* The data slicer's, for the same summer load and kick, with three times its
* degeneration. The gain of 1.2 (ss_hot) to 1.6 (ff) keeps the level's reach
* at the summer near what the level pair gave on its own.
Namp_p         cascode_n     inp           amp_source_p  vss  nmos_slvt l=20n nfin=32  $ as the data slicer
Namp_n         cascode_p     inn           amp_source_n  vss  nmos_slvt l=20n nfin=32  $ matched to Namp_p
Ncascode_p     amp_n         cascode_bias  cascode_n     vss  nmos_slvt l=20n nfin=32  $ as the data slicer
Ncascode_n     amp_p         cascode_bias  cascode_p     vss  nmos_slvt l=20n nfin=32  $ matched to Ncascode_p
Ramp_degen     amp_source_p  amp_source_n  {1.2k*rscale}                               $ gain 1.2 to 1.6, for the level's reach
Namp_tail_p    amp_source_p  amp_bias      vss           vss  nmos_slvt l=20n nfin=24  $ as the data slicer
Namp_tail_n    amp_source_n  amp_bias      vss           vss  nmos_slvt l=20n nfin=24  $ matched to Namp_tail_p
Ramp_load_p    vdd           amp_p         {2k*rscale}                                 $ as the data slicer
Ramp_load_n    vdd           amp_n         {2k*rscale}                                 $ matched to Ramp_load_p

* With en low the bias and the cascode divider lose their supply and the
* tails are held off.
Namp_supply    amp_supply    en_b          vdd           vdd  pmos_slvt l=20n nfin=16  $ drops 1 % of the bias resistor's voltage
Namp_off       amp_bias      en_b          vss           vss  nmos_slvt l=20n nfin=1   $ a static control
Ramp_bias      amp_supply    amp_bias      {19.2k*rscale}                              $ about 24 uA at tt
Namp_bias      amp_bias      amp_bias      vss           vss  nmos_slvt l=20n nfin=8   $ as the data slicer
Camp_bias      amp_bias      vss           {300f*cscale}

Rcascode_up    amp_supply    cascode_bias  {26k*rscale}                                $ 0.87 of vdd with Rcascode_down, 3.5 uA
Rcascode_down  cascode_bias  vss           {174k*rscale}
Ccascode_bias  cascode_bias  vss           {100f*cscale}                               $ as the data slicer

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* As the data slicer, with the level pair on a third tail of its own. Each tail
* has its own enable device, so that no common node ties the tails together.
Ntail         tail         clk_gate  foot         vss  nmos_slvt l=20n nfin=24   $ as the data slicer
Ntrim_tail    trim_tail    clk_gate  trim_foot    vss  nmos_slvt l=20n nfin=36   $ same tail fins per pair fin as Ntail
Nlevel_tail   level_tail   clk_gate  level_foot   vss  nmos_slvt l=20n nfin=30   $ same tail fins per pair fin as Ntail
Nenable       foot         en   vss          vss  nmos_slvt l=20n nfin=48   $ twice the tail, so it costs little speed
Nenable_trim  trim_foot    en   vss          vss  nmos_slvt l=20n nfin=72   $ twice its tail
Nenable_level level_foot   en   vss          vss  nmos_slvt l=20n nfin=48   $ as Nenable
Nin_p     int_p  amp_p    tail         vss  nmos_slvt l=20n nfin=32   $ as the data slicer
Nin_n     int_n  amp_n    tail         vss  nmos_slvt l=20n nfin=32   $ matched to Nin_p
Ntrim_p   int_p  trim_p   trim_tail    vss  nmos_slvt l=20n nfin=48   $ 1.5 times the input pair, for the error slicer's wider spread
Ntrim_n   int_n  trim_n   trim_tail    vss  nmos_slvt l=20n nfin=48   $ matched to Ntrim_p
Nlevel_p  int_p  level_p  level_tail   vss  nmos_slvt l=20n nfin=40   $ 1.25 times the input pair, where L stays near linear at tt
Nlevel_n  int_n  level_n  level_tail   vss  nmos_slvt l=20n nfin=40   $ matched to Nlevel_p
Ncross_p  out_p  out_n    int_p vss  nmos_slvt l=20n nfin=32   $ as the data slicer
Ncross_n  out_n  out_p    int_n vss  nmos_slvt l=20n nfin=32   $ matched to Ncross_p
Nload_p   out_p  out_n    vdd   vdd  pmos_slvt l=20n nfin=8    $ as the data slicer
Nload_n   out_n  out_p    vdd   vdd  pmos_slvt l=20n nfin=8    $ matched to Nload_p
Nreset_p  out_p  clk_gate vdd   vdd  pmos_slvt l=20n nfin=8    $ twice the data slicer's
Nreset_n  out_n  clk_gate vdd   vdd  pmos_slvt l=20n nfin=8    $ matched to Nreset_p
Nclear_p  int_p  clk_gate vdd   vdd  pmos_slvt l=20n nfin=8    $ the three pairs' drains on int_p
Nclear_n  int_n  clk_gate vdd   vdd  pmos_slvt l=20n nfin=8    $ matched to Nclear_p

* The precharge devices are twice the data slicer's. At 4 fins the outputs
* still held 14 mV of the last decision when the next evaluation began at
* ss_hot, and the threshold moved by up to 9 mV with the decision before.

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

Ninv_p_dn  set_p  out_p  vss  vss  nmos_slvt l=20n nfin=1   $ as the data slicer
Ninv_p_up  set_p  out_p  vdd  vdd  pmos_slvt l=20n nfin=2   $ as the data slicer
Ninv_n_dn  set_n  out_n  vss  vss  nmos_slvt l=20n nfin=1   $ matched to Ninv_p_dn
Ninv_n_up  set_n  out_n  vdd  vdd  pmos_slvt l=20n nfin=2   $ matched to Ninv_p_up
Npull_e    e      out_p  vdd  vdd  pmos_slvt l=20n nfin=8   $ as the data slicer
Npull_eb   eb     out_n  vdd  vdd  pmos_slvt l=20n nfin=8   $ matched to Npull_e
Npush_e    e      set_n  vss  vss  nmos_slvt l=20n nfin=4   $ as the data slicer
Npush_eb   eb     set_p  vss  vss  nmos_slvt l=20n nfin=4   $ matched to Npush_e
Nkeep_e_dn  e   eb  vss  vss  nmos_slvt l=20n nfin=1        $ weak keeper
Nkeep_e_up  e   eb  vdd  vdd  pmos_slvt l=20n nfin=1        $ weak keeper
Nkeep_eb_dn eb  e   vss  vss  nmos_slvt l=20n nfin=1        $ weak keeper
Nkeep_eb_up eb  e   vdd  vdd  pmos_slvt l=20n nfin=1        $ weak keeper

* With en low the StrongARM never evaluates and eb is held high, so the keeper
* pulls e low.
Nforce    eb  en  vdd  vdd  pmos_slvt l=20n nfin=2           $ twice the keeper it overrides

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* as the data slicer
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
* Level DAC
* ------------------------------------------------------------------------------

* Same ladder on six bits, lifted so that level_n runs from 0.64*vdd up by
* 0.18 of the ladder swing. level_p is the level-0 point, so L is zero at
* code 0 whatever the lift.
Rlterm     level_rung0  vss          {400k*rscale}
Rlbit0     level0       level_rung0  {400k*rscale}
Rlrung01   level_rung0  level_rung1  {200k*rscale}
Rlbit1     level1       level_rung1  {400k*rscale}
Rlrung12   level_rung1  level_rung2  {200k*rscale}
Rlbit2     level2       level_rung2  {400k*rscale}
Rlrung23   level_rung2  level_rung3  {200k*rscale}
Rlbit3     level3       level_rung3  {400k*rscale}
Rlrung34   level_rung3  level_rung4  {200k*rscale}
Rlbit4     level4       level_rung4  {400k*rscale}
Rlrung45   level_rung4  level_n      {200k*rscale}
Rlbit5     level5       level_n      {400k*rscale}
Rllift_n   vdd          level_n      {55.6k*rscale}
Rlsink_n   level_n      vss          {196k*rscale}

Rlzero     level_p      vss          {200k*rscale}
Rllift_p   vdd          level_p      {55.6k*rscale}
Rlsink_p   level_p      vss          {196k*rscale}

Clhold_p   level_p  vss  {100f*cscale}
Clhold_n   level_n  vss  {100f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_en_b         en_b         vss  {cwire*wirefactor}
Cw_clk_gate     clk_gate     vss  {cwire*wirefactor}
Cw_amp_p        amp_p        vss  {cwire*wirefactor}
Cw_amp_n        amp_n        vss  {cwire*wirefactor}
Cw_cascode_p    cascode_p    vss  {cwire*wirefactor}
Cw_cascode_n    cascode_n    vss  {cwire*wirefactor}
Cw_amp_source_p amp_source_p vss  {cwire*wirefactor}
Cw_amp_source_n amp_source_n vss  {cwire*wirefactor}
Cw_amp_bias     amp_bias     vss  {cwire*wirefactor}
Cw_amp_supply   amp_supply   vss  {cwire*wirefactor}
Cw_cascode_bias cascode_bias vss  {cwire*wirefactor}
Cw_tail         tail         vss  {cwire*wirefactor}
Cw_trim_tail    trim_tail    vss  {cwire*wirefactor}
Cw_level_tail   level_tail   vss  {cwire*wirefactor}
Cw_foot         foot         vss  {cwire*wirefactor}
Cw_trim_foot    trim_foot    vss  {cwire*wirefactor}
Cw_level_foot   level_foot   vss  {cwire*wirefactor}
Cw_int_p        int_p        vss  {cwire*wirefactor}
Cw_int_n        int_n        vss  {cwire*wirefactor}
Cw_out_p        out_p        vss  {cwire*wirefactor}
Cw_out_n        out_n        vss  {cwire*wirefactor}
Cw_set_p        set_p        vss  {cwire*wirefactor}
Cw_set_n        set_n        vss  {cwire*wirefactor}
Cw_eb           eb           vss  {cwire*wirefactor}
Cw_trim_p       trim_p       vss  {cwire*wirefactor}
Cw_trim_n       trim_n       vss  {cwire*wirefactor}
Cw_trim_rung0   trim_rung0   vss  {cwire*wirefactor}
Cw_trim_rung1   trim_rung1   vss  {cwire*wirefactor}
Cw_trim_rung2   trim_rung2   vss  {cwire*wirefactor}
Cw_trim_rung3   trim_rung3   vss  {cwire*wirefactor}
Cw_trim_rung4   trim_rung4   vss  {cwire*wirefactor}
Cw_trim_rung5   trim_rung5   vss  {cwire*wirefactor}
Cw_trim_rung6   trim_rung6   vss  {cwire*wirefactor}
Cw_level_p      level_p      vss  {cwire*wirefactor}
Cw_level_n      level_n      vss  {cwire*wirefactor}
Cw_level_rung0  level_rung0  vss  {cwire*wirefactor}
Cw_level_rung1  level_rung1  vss  {cwire*wirefactor}
Cw_level_rung2  level_rung2  vss  {cwire*wirefactor}
Cw_level_rung3  level_rung3  vss  {cwire*wirefactor}
Cw_level_rung4  level_rung4  vss  {cwire*wirefactor}

.ends error_slicer
