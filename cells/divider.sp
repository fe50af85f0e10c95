* ==============================================================================
* divider.sp -- TSPC divide-by-2 and divide-by-4 clocks
* ==============================================================================

.subckt divider clk0 wck_en clk_3g clk_1g5 vdd vss

* ------------------------------------------------------------------------------
* First stage, toggles on clk0 rising
* ------------------------------------------------------------------------------

* True single-phase flip-flop with its inverting output fed back to its input.
* From reset, the first clk0 rising edge takes q1 high.
N1_in_p    in1_p  q1    vdd     vdd  pmos_slvt  l=20n nfin=2   $ twice the pull-down, x1 rises within the low phase
N1_clk_p   x1     clk0  in1_p   vdd  pmos_slvt  l=20n nfin=2   $ in series with N1_in_p
N1_in_n    x1     q1    vss     vss  nmos_slvt  l=20n nfin=1   $ discharges x1 only
N1_pre_p   y1     clk0  vdd     vdd  pmos_slvt  l=20n nfin=2   $ precharges y1 in the 83 ps low phase
N1_eva_n   y1     x1    ev1     vss  nmos_slvt  l=20n nfin=2   $ evaluates y1 early in the high phase
N1_clk_n   ev1    clk0  vss     vss  nmos_slvt  l=20n nfin=2   $ in series with N1_eva_n
N1_out_p   q1     y1    vdd     vdd  pmos_slvt  l=20n nfin=3   $ drives the feedback, the second stage and the buffer
N1_out_n   q1     clk0  hold1   vss  nmos_slvt  l=20n nfin=3   $ in series with N1_hold_n
N1_hold_n  hold1  y1    vss     vss  nmos_slvt  l=20n nfin=3   $ matched to N1_out_n

* ------------------------------------------------------------------------------
* Second stage, toggles on q1 rising, that is on clk_3g falling
* ------------------------------------------------------------------------------

N2_in_p    in2_p  q2    vdd     vdd  pmos_slvt  l=20n nfin=1   $ 3 GHz clock, half the first stage
N2_clk_p   x2     q1    in2_p   vdd  pmos_slvt  l=20n nfin=1   $ in series with N2_in_p
N2_in_n    x2     q2    vss     vss  nmos_slvt  l=20n nfin=1   $ discharges x2 only
N2_pre_p   y2     q1    vdd     vdd  pmos_slvt  l=20n nfin=1   $ precharges y2
N2_eva_n   y2     x2    ev2     vss  nmos_slvt  l=20n nfin=1   $ evaluates y2
N2_clk_n   ev2    q1    vss     vss  nmos_slvt  l=20n nfin=1   $ in series with N2_eva_n
N2_out_p   q2     y2    vdd     vdd  pmos_slvt  l=20n nfin=2   $ drives the feedback and the buffer
N2_out_n   q2     q1    hold2   vss  nmos_slvt  l=20n nfin=2   $ in series with N2_hold_n
N2_hold_n  hold2  y2    vss     vss  nmos_slvt  l=20n nfin=2   $ matched to N2_out_n

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* While wck_en is low clk0 is parked low, so y1 and y2 precharge high, the
* pull-downs hold q1 and q2 at ground, and x1 and x2 are driven high. Every
* node is then static at a rail, and each start gives the same word phase.
Nrst_p     rst    wck_en  vdd     vdd  pmos_lvt   l=20n nfin=1   $ minimum, a static level
Nrst_n     rst    wck_en  vss     vss  nmos_lvt   l=20n nfin=1   $ minimum, a static level
N1_rst_n   q1     rst     vss     vss  nmos_slvt  l=20n nfin=4   $ holds q1 against N1_out_p while clk0 edges drain after wck_en falls
N2_rst_n   q2     rst     vss     vss  nmos_slvt  l=20n nfin=2   $ as N1_rst_n, against N2_out_p

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

Nbuf3_p    clk_3g   q1  vdd  vdd  pmos_slvt  l=20n nfin=4   $ eight deserialiser latches and their clock inverter
Nbuf3_n    clk_3g   q1  vss  vss  nmos_slvt  l=20n nfin=3   $ balances Nbuf3_p
Nbuf15_p   clk_1g5  q2  vdd  vdd  pmos_slvt  l=20n nfin=3   $ thirteen deserialiser latches, lower rate
Nbuf15_n   clk_1g5  q2  vss  vss  nmos_slvt  l=20n nfin=2   $ balances Nbuf15_p

* ------------------------------------------------------------------------------
* Dynamic node bleeds
* ------------------------------------------------------------------------------

* With the divider enabled and clk0 held at either level some of these nodes
* are left connected only to off devices, and the operating point then fails
* at ff. 30 Mohm to the rail that each sits at in reset fixes it and is
* negligible at 3 GHz.
Rbleed_x1   x1   vdd  {30meg*rscale}
Rbleed_y1   y1   vdd  {30meg*rscale}
Rbleed_q1   q1   vss  {30meg*rscale}
Rbleed_x2   x2   vdd  {30meg*rscale}
Rbleed_y2   y2   vdd  {30meg*rscale}
Rbleed_q2   q2   vss  {30meg*rscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_in1_p    in1_p    vss  {cwire}
Cw_x1       x1       vss  {cwire}
Cw_y1       y1       vss  {cwire}
Cw_ev1      ev1      vss  {cwire}
Cw_q1       q1       vss  {cwire}
Cw_hold1    hold1    vss  {cwire}
Cw_in2_p    in2_p    vss  {cwire}
Cw_x2       x2       vss  {cwire}
Cw_y2       y2       vss  {cwire}
Cw_ev2      ev2      vss  {cwire}
Cw_q2       q2       vss  {cwire}
Cw_hold2    hold2    vss  {cwire}
Cw_clk_3g   clk_3g   vss  {cwire}
Cw_clk_1g5  clk_1g5  vss  {cwire}
Cw_rst      rst      vss  {cwire}

.ends divider
