* ==============================================================================
* rx_slice.sp -- one Havrix receiver slice, blocks joined
* ==============================================================================
* Included by the benches, never listed as a cell: a listed parent would hide
* its children from sign-off.

.subckt rx_slice dq wckp wckn
+ odt4 odt3 odt2 odt1 odt0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ ctle_code2 ctle_code1 ctle_code0 cal_short
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en
+ trim_even7 trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd7 trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0
+ level5 level4 level3 level2 level1 level0 err_en wck_en
+ dly5 dly4 dly3 dly2 dly1 dly0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word
+ vdd vddterm vss

* ------------------------------------------------------------------------------
* Pads
* ------------------------------------------------------------------------------

Cpad_dq   dq   vss 250f
Cpad_wckp wckp vss 250f
Cpad_wckn wckn vss 250f

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xterm  dq vddterm vss odt4 odt3 odt2 odt1 odt0  termination
xvref  vrefn vdd vss vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0  vref
Cw_vrefn vrefn vss {cwire}
xbias  vdd vss nbias  bias
xctle  dq vrefn ctle_p ctle_n cal_short ctle_code2 ctle_code1 ctle_code0 nbias vdd vss  ctle

* ------------------------------------------------------------------------------
* Even half
* ------------------------------------------------------------------------------

xsum_e ctle_p ctle_n sum_e_p sum_e_n d_o d_ob d_e d_eb
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd vss  summer
xslc_e sum_e_p sum_e_n clk0 d_e d_eb
+ trim_even7 trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 nbias vdd vss  slicer
xerr   sum_e_p sum_e_n clk0 e_even level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd vss  error_slicer

* ------------------------------------------------------------------------------
* Odd half
* ------------------------------------------------------------------------------

xsum_o ctle_p ctle_n sum_o_p sum_o_n d_e d_eb d_o d_ob
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd vss  summer
xslc_o sum_o_p sum_o_n clk180 d_o d_ob
+ trim_odd7 trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0 nbias vdd vss  slicer

* same load and kickback as the even half's error slicer
xdummy sum_o_p sum_o_n clk180 e_dummy level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd vss  error_slicer

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------

xwck   wckp wckn wck_en clk_in vddterm nbias vdd vss  strobe_rx
xdly   clk_in clk0 clk180 dly5 dly4 dly3 dly2 dly1 dly0 vdd vss  delay_line
xdiv   clk0 wck_en clk_3g clk_1g5 vdd vss  divider

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------

xdes   d_e d_o e_even clk0 clk180 clk_3g clk_1g5
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word vdd vss  deserialiser

* ------------------------------------------------------------------------------
* Wires between blocks
* ------------------------------------------------------------------------------

* Summer outputs, decisions and the error bit scale with wirefactor, as the
* blocks they join do. Each decision also carries a separate crossing wire to
* the other half's tap-1 pair.
Cw_sum_e_p     sum_e_p   vss  {cwire*wirefactor}
Cw_sum_e_n     sum_e_n   vss  {cwire*wirefactor}
Cw_sum_o_p     sum_o_p   vss  {cwire*wirefactor}
Cw_sum_o_n     sum_o_n   vss  {cwire*wirefactor}
Cw_d_e         d_e       vss  {cwire*wirefactor}
Cw_d_eb        d_eb      vss  {cwire*wirefactor}
Cw_d_o         d_o       vss  {cwire*wirefactor}
Cw_d_ob        d_ob      vss  {cwire*wirefactor}
Cw_tap1_d_e    d_e       vss  {cwire*wirefactor}
Cw_tap1_d_eb   d_eb      vss  {cwire*wirefactor}
Cw_tap1_d_o    d_o       vss  {cwire*wirefactor}
Cw_tap1_d_ob   d_ob      vss  {cwire*wirefactor}
Cw_e_even      e_even    vss  {cwire*wirefactor}
Cw_e_dummy     e_dummy   vss  {cwire*wirefactor}

Cw_nbias       nbias     vss  {cwire}
Cw_ctle_p      ctle_p    vss  {cwire}
Cw_ctle_n      ctle_n    vss  {cwire}
Cw_clk_in      clk_in    vss  {cwire}
Cw_clk0        clk0      vss  {cwire}
Cw_clk180      clk180    vss  {cwire}
Cw_clk_3g      clk_3g    vss  {cwire}
Cw_clk_1g5     clk_1g5   vss  {cwire}

.ends rx_slice
