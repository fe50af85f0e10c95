* tap1 -- tap-1 loop of both DFE halves on the slice's front end and clocks
* ==============================================================================
* tap1.sp -- tap-1 loop timing on the slice's CTLE, summers and clock drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
* Slot k is the sampling instant te0 + k*ui, even slots on clk0 and odd slots
* on clk180. te0 is the second rising edge of clk0, found by a short run
* before the others. Pad levels are offsets from 0.722 vdd, the reference at
* code 37.
*
* At full-scale h1 a small input only makes the decisions alternate. A
* decision can repeat the one before it only where the summer input is larger
* than h1, and the front end reaches that only below vref, because it
* compresses above. A launch to - therefore repeats the other half's - at a
* large negative level. A launch to + needs both halves at - and the input
* back at a small level, and the front end takes more than a UI to get there,
* so the clock at the delay line's input pauses for one period (no edge at
* slots 2-3 and 9-10) while the pad moves. At ss_hot the large level puts the
* pad up to 34 mV below the low end of the received swing, where the front
* end's gain is still within 3 % of its gain at vref.
*
*   slot  -2      lev_p    even +, the first edge out of the operating point
*   slots -1..1   lev_ne   launch at slot 0, even -
*   slots  2..6   lev_xe   launch at slot 4, even +
*   slots  7..8   lev_no   even -, after the odd -
*   slots  9..13  lev_xo   launch at slot 11, odd +
*   slots 14..16  lev_no   launch at slot 15, odd -
*
* Each launch flips its half's decision at 20 mV, so the other summer takes a
* full tap-1 step, and the pad holds its level from a UI and a half before the
* launch to the end of the final-value window two slots after it.

.param period = 166.6667p
.param ui     = {period/2}
.param tclk   = 20p
.param edge   = 33.3p
.param xcm    = {0.722*vdd}
.param te0    = 300p

* offsets from the reference, set by the control section
.param lev_p  = 0
.param lev_ne = 0
.param lev_xe = 0
.param lev_no = 0
.param lev_xo = 0

* level changes: between two sampling instants, or early in a pause
.param ramp   = {edge/2}
.param move1  = {te0 - 1.5*ui}
.param move2  = {te0 + 2*ui + 10p}
.param move7  = {te0 + 6.5*ui}
.param move9  = {te0 + 9*ui}
.param move14 = {te0 + 13.5*ui}

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vddterm  vddterm  0  {vdd}
Vhigh    high     0  {vdd}

xvref  vrefn vdd 0 high 0 0 high 0 high  vref
xbias  vdd 0 nbias  bias

* ------------------------------------------------------------------------------
* Pad and front end
* ------------------------------------------------------------------------------
* The channel's 50 ohm drives the pad, and the termination is off (code 31).

Vsrc  src  0  pwl(0 {xcm+lev_p}
+ {move1-ramp}  {xcm+lev_p}   {move1+ramp}  {xcm+lev_ne}
+ {move2-ramp}  {xcm+lev_ne}  {move2+ramp}  {xcm+lev_xe}
+ {move7-ramp}  {xcm+lev_xe}  {move7+ramp}  {xcm+lev_no}
+ {move9-ramp}  {xcm+lev_no}  {move9+ramp}  {xcm+lev_xo}
+ {move14-ramp} {xcm+lev_xo}  {move14+ramp} {xcm+lev_no})
Rsrc  src  dq  50
Cpad  dq   0   250f

xterm  dq vddterm 0 high high high high high  termination
xctle  dq vrefn ctle_p ctle_n 0 0 0 0 nbias vdd 0  ctle

* ------------------------------------------------------------------------------
* Even half
* ------------------------------------------------------------------------------

xsum_e ctle_p ctle_n sum_e_p sum_e_n d_o d_ob d_e d_eb
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd 0  summer
xslc_e sum_e_p sum_e_n clk0 d_e d_eb
+ trim_even7 trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 nbias vdd 0  slicer
xerr   sum_e_p sum_e_n clk0 e_even level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd 0  error_slicer

* ------------------------------------------------------------------------------
* Odd half
* ------------------------------------------------------------------------------

xsum_o ctle_p ctle_n sum_o_p sum_o_n d_e d_eb d_o d_ob
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd 0  summer
xslc_o sum_o_p sum_o_n clk180 d_o d_ob
+ trim_odd7 trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0 nbias vdd 0  slicer
xdummy sum_o_p sum_o_n clk180 e_dummy level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd 0  error_slicer

* latches start in the state of the first clock pulse's decisions
.ic v(d_e)=0.6 v(d_eb)=0 v(d_o)=0 v(d_ob)=0.6

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* The delay line's input is driven from a source, at code 0; its drivers, not
* the code, set the edges that the slicers see. Rising edges of clk_in give
* clk0, falling edges clk180. The line's first edge out of the operating point
* comes up to 34 ps late (ss_hot), so the slot grid starts at its second.
* Outside the pauses the edges of clk_in lie exactly one UI apart, so any
* other spacing from clk0 to the next clk180 there comes from the delay line.

Vclk  clk_in  0  pwl(0 0
+ {tclk+0*ui-7.5p} 0 {tclk+0*ui+7.5p} {vdd}  {tclk+1*ui-7.5p} {vdd} {tclk+1*ui+7.5p} 0
+ {tclk+2*ui-7.5p} 0 {tclk+2*ui+7.5p} {vdd}  {tclk+3*ui-7.5p} {vdd} {tclk+3*ui+7.5p} 0
+ {tclk+6*ui-7.5p} 0 {tclk+6*ui+7.5p} {vdd}  {tclk+7*ui-7.5p} {vdd} {tclk+7*ui+7.5p} 0
+ {tclk+8*ui-7.5p} 0 {tclk+8*ui+7.5p} {vdd}  {tclk+9*ui-7.5p} {vdd} {tclk+9*ui+7.5p} 0
+ {tclk+10*ui-7.5p} 0 {tclk+10*ui+7.5p} {vdd}  {tclk+13*ui-7.5p} {vdd} {tclk+13*ui+7.5p} 0
+ {tclk+14*ui-7.5p} 0 {tclk+14*ui+7.5p} {vdd}  {tclk+15*ui-7.5p} {vdd} {tclk+15*ui+7.5p} 0
+ {tclk+16*ui-7.5p} 0 {tclk+16*ui+7.5p} {vdd}  {tclk+17*ui-7.5p} {vdd} {tclk+17*ui+7.5p} 0
+ {tclk+18*ui-7.5p} 0 {tclk+18*ui+7.5p} {vdd})
xdly  clk_in clk0 clk180 0 0 0 0 0 0 vdd 0  delay_line

* ------------------------------------------------------------------------------
* Next stages
* ------------------------------------------------------------------------------
* The divider and the deserialiser are left out because they nearly tripled
* the deck's CPU time. Their input gates stay, as inverters of the same fins:
* the retiming latches on d_e and e_even, the two 3 GHz latches on d_o, the
* first divider stage and two latch clocks on clk0, two latch clocks on
* clk180.

Nload_de_n    load_de    d_e     0    0    nmos_lvt   l=20n nfin=1
Nload_de_p    load_de    d_e     vdd  vdd  pmos_lvt   l=20n nfin=1
Nload_ee_n    load_ee    e_even  0    0    nmos_lvt   l=20n nfin=1
Nload_ee_p    load_ee    e_even  vdd  vdd  pmos_lvt   l=20n nfin=1
Nload_do_n    load_do    d_o     0    0    nmos_lvt   l=20n nfin=2
Nload_do_p    load_do    d_o     vdd  vdd  pmos_lvt   l=20n nfin=2
Nload_c0_n    load_c0    clk0    0    0    nmos_slvt  l=20n nfin=5
Nload_c0_p    load_c0    clk0    vdd  vdd  pmos_slvt  l=20n nfin=6
Nload_c180_n  load_c180  clk180  0    0    nmos_lvt   l=20n nfin=2
Nload_c180_p  load_c180  clk180  vdd  vdd  pmos_lvt   l=20n nfin=1

* ------------------------------------------------------------------------------
* Wires between blocks
* ------------------------------------------------------------------------------
* As in the slice: summer outputs, decisions and the error bit scale with
* wirefactor, and each decision carries its crossing wire to the other half's
* tap-1 pair as well.

Cw_sum_e_p     sum_e_p    0  {cwire*wirefactor}
Cw_sum_e_n     sum_e_n    0  {cwire*wirefactor}
Cw_sum_o_p     sum_o_p    0  {cwire*wirefactor}
Cw_sum_o_n     sum_o_n    0  {cwire*wirefactor}
Cw_d_e         d_e        0  {cwire*wirefactor}
Cw_d_eb        d_eb       0  {cwire*wirefactor}
Cw_d_o         d_o        0  {cwire*wirefactor}
Cw_d_ob        d_ob       0  {cwire*wirefactor}
Cw_tap1_d_e    d_e        0  {cwire*wirefactor}
Cw_tap1_d_eb   d_eb       0  {cwire*wirefactor}
Cw_tap1_d_o    d_o        0  {cwire*wirefactor}
Cw_tap1_d_ob   d_ob       0  {cwire*wirefactor}
Cw_e_even      e_even     0  {cwire*wirefactor}
Cw_e_dummy     e_dummy    0  {cwire*wirefactor}

Cw_vrefn       vrefn      0  {cwire}
Cw_nbias       nbias      0  {cwire}
Cw_ctle_p      ctle_p     0  {cwire}
Cw_ctle_n      ctle_n     0  {cwire}
Cw_clk_in      clk_in     0  {cwire}
Cw_clk0        clk0       0  {cwire}
Cw_clk180      clk180     0  {cwire}
Cw_load_de     load_de    0  {cwire}
Cw_load_ee     load_ee    0  {cwire}
Cw_load_do     load_do    0  {cwire}
Cw_load_c0     load_c0    0  {cwire}
Cw_load_c180   load_c180  0  {cwire}

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* h1 at full scale and h2 off, so that only tap 1 moves the summers; trims at
* mid-scale; the error slicer enabled at level code 32.

Vh1_5  h1_5  0  {vdd}
Vh1_4  h1_4  0  {vdd}
Vh1_3  h1_3  0  {vdd}
Vh1_2  h1_2  0  {vdd}
Vh1_1  h1_1  0  {vdd}
Vh1_0  h1_0  0  {vdd}
Vh2_4  h2_4  0  0
Vh2_3  h2_3  0  0
Vh2_2  h2_2  0  0
Vh2_1  h2_1  0  0
Vh2_0  h2_0  0  0
Vtap_en  tap_en  0  {vdd}

Vtrim_even7   trim_even7    0  {vdd}
Vtrim_even6   trim_even6    0  0
Vtrim_even5   trim_even5    0  0
Vtrim_even4   trim_even4    0  0
Vtrim_even3   trim_even3    0  0
Vtrim_even2   trim_even2    0  0
Vtrim_even1   trim_even1    0  0
Vtrim_even0   trim_even0    0  0
Vtrim_odd7    trim_odd7     0  {vdd}
Vtrim_odd6    trim_odd6     0  0
Vtrim_odd5    trim_odd5     0  0
Vtrim_odd4    trim_odd4     0  0
Vtrim_odd3    trim_odd3     0  0
Vtrim_odd2    trim_odd2     0  0
Vtrim_odd1    trim_odd1     0  0
Vtrim_odd0    trim_odd0     0  0
Vtrim_error7  trim_error7   0  {vdd}
Vtrim_error6  trim_error6   0  0
Vtrim_error5  trim_error5   0  0
Vtrim_error4  trim_error4   0  0
Vtrim_error3  trim_error3   0  0
Vtrim_error2  trim_error2   0  0
Vtrim_error1  trim_error1   0  0
Vtrim_error0  trim_error0   0  0
Vlevel5  level5  0  {vdd}
Vlevel4  level4  0  0
Vlevel3  level3  0  0
Vlevel2  level2  0  0
Vlevel1  level1  0  0
Vlevel0  level0  0  0
Verr_en  err_en  0  {vdd}

.control
set noaskquit
* The measured run takes steps of 1 ps because the kick, a move over 10 to
* 15 ps, read 9 % low at tt and 18 % low at ff with 2 ps, against 0.5 ps. The
* other runs need settled reads only and take 2 ps. With 3 ps ngspice stopped
* at ff on a time step too small.
set settled_step = 2p
set kick_step = 1p

* --------------------------------------------------------------------------
* Slot 0 and first guess
* --------------------------------------------------------------------------
* The pad stays at the reference until te0 is known. The latches start at
* even + and odd -, so at the operating point the even summer carries the tap
* state of every launch, and the two summers differ by twice the tap-1 step.
* A second operating point 150 mV lower gives the gains, and with them the
* first guess of each launch's level. The odd summer's launches take the even
* summer's level, as the two are the same circuit on the same input.

tran $settled_step 360p 0 $settled_step
let half = v(vdd)[0]/2
meas tran first_edge when v(clk0)=$&half rise=2
let stop = first_edge + 17*83.33335e-12 + 10e-12
set stop_value = "$&stop"
let stop = first_edge + 15*83.33335e-12 + 15e-12
set stop_cal_value = "$&stop"
let even_ref = v(sum_e_p)[0] - v(sum_e_n)[0]
let odd_ref = v(sum_o_p)[0] - v(sum_o_n)[0]
set even_ref_value = "$&even_ref"
set odd_ref_value = "$&odd_ref"
alterparam te0 = $&first_edge

alterparam lev_p = -0.15
reset
tran 1p 1p
let even_ref = $even_ref_value
let odd_ref = $odd_ref_value
let gain_e = (even_ref - (v(sum_e_p)[0] - v(sum_e_n)[0]))/0.15
let gain_o = (odd_ref - (v(sum_o_p)[0] - v(sum_o_n)[0]))/0.15
let tap_step = (even_ref - odd_ref)/2
print gain_e gain_o tap_step
if (gain_e lt 0.2) | (gain_e gt 1.2) | (gain_o lt 0.2) | (gain_o gt 1.2) | (tap_step lt 0.03)
  echo "tap1: front-end gain or tap-1 step out of range at the operating point, no figures"
  quit 1
end
let guess_ne = (-0.020 - even_ref)/gain_e
let guess_xe = (0.020 - even_ref)/gain_e
let guess_no = (-0.020 - even_ref)/gain_o
let guess_xo = (0.020 - even_ref)/gain_o
set gain_e_value = "$&gain_e"
set gain_o_value = "$&gain_o"
set guess_ne_value = "$&guess_ne"
set guess_xe_value = "$&guess_xe"
set guess_no_value = "$&guess_no"
set guess_xo_value = "$&guess_xo"
alterparam lev_p = 0

* --------------------------------------------------------------------------
* Calibration run
* --------------------------------------------------------------------------
* The first guess lands within 10 mV of 20 mV, and one Newton step with
* the operating points' gain brings each launch to within 1 mV. Reads of other
* slots are no help here, because the summers stand a few mV apart from slot
* to slot (kick residue, tap legs' held gates), and a secant through them
* missed by up to 7 mV.

alterparam lev_ne = $guess_ne_value
alterparam lev_xe = $guess_xe_value
alterparam lev_no = $guess_no_value
alterparam lev_xo = $guess_xo_value
reset
tran $settled_step $stop_cal_value 0 $settled_step

* The clocks are written ahead of the check below, so that the clock spacing
* is measured even where the calibration fails.
wrdata tap1_clocks.dat v(vdd) v(clk0) v(clk180)

let half = v(vdd)[0]/2
let lead = 10e-12
let ye = v(sum_e_p) - v(sum_e_n)
let yo = v(sum_o_p) - v(sum_o_n)
meas tran cal_t0 when v(clk0)=$&half rise=2
meas tran cal_t4 when v(clk0)=$&half rise=3
meas tran cal_t11 when v(clk180)=$&half rise=5
meas tran cal_t15 when v(clk180)=$&half rise=7
let at = cal_t0 - lead
meas tran cal_y0 find ye at=$&at
let at = cal_t4 - lead
meas tran cal_y4 find ye at=$&at
let at = cal_t11 - lead
meas tran cal_y11 find yo at=$&at
let at = cal_t15 - lead
meas tran cal_y15 find yo at=$&at

* A failed calibration leaves the measured run out and ends the deck with
* status 0, so the post script still prints the clock spacing. The note it
* leaves tells the post script why tap1.dat is missing.
let calsign = (cal_y0 lt 0) & (cal_y4 gt 0) & (cal_y11 gt 0) & (cal_y15 lt 0)
if calsign = 0
  echo "tap1: calibration reads do not follow the pattern, measured run not made"
  echo "calibration reads do not follow the pattern" > tap1_stopped.txt
  quit 0
end

let gain_e = $gain_e_value
let gain_o = $gain_o_value
let level_ne = $guess_ne_value + (-0.020 - cal_y0)/gain_e
let level_xe = $guess_xe_value + (0.020 - cal_y4)/gain_e
let level_no = $guess_no_value + (-0.020 - cal_y15)/gain_o
let level_xo = $guess_xo_value + (0.020 - cal_y11)/gain_o
print level_ne level_xe level_no level_xo

* --------------------------------------------------------------------------
* Measured run
* --------------------------------------------------------------------------

alterparam lev_ne = $&level_ne
alterparam lev_xe = $&level_xe
alterparam lev_no = $&level_no
alterparam lev_xo = $&level_xo
reset
tran $kick_step $stop_value 0 $kick_step

let ye = v(sum_e_p) - v(sum_e_n)
let yo = v(sum_o_p) - v(sum_o_n)
let int_e = v(xslc_e.int_p) - v(xslc_e.int_n)
let int_o = v(xslc_o.int_p) - v(xslc_o.int_n)
let out_e = v(xslc_e.out_p) - v(xslc_e.out_n)
let out_o = v(xslc_o.out_p) - v(xslc_o.out_n)
wrdata tap1.dat v(vdd) v(src) v(clk0) v(clk180) ye yo int_e int_o out_e out_o v(d_e) v(d_o)
.endc

.end
