* tap1 -- tap-1 loop of both DFE halves
* ==============================================================================
* tap1.sp -- tap-1 loop timing of the two DFE halves
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
* Clock rising edges leave the sources at tclk + k*period (clk0) and half a
* period later (clk180). Each summer's input changes a quarter period after its
* own sampling instant, so that no input edge falls inside the window in which
* the other half's decision lands on it. In the hold cycles the change is
* pushed past the next window to leave a quiet stretch for the final value.

.param period = 166.6667p
.param ui     = {period/2}
.param tclk   = 40p
.param tbuf   = 12p
.param edge   = 20p
.param xcm    = {vdd - 0.19}
.param xsetup = 0.15
.param rsrc   = 300

* input levels for a one and a zero on each half, set by the control block
.param xe_p = -0.05  xe_n = 0.05  xo_p = 0.14  xo_n = -0.14
.param xe_p2 = -0.06 xe_n2 = 0.06 xo_p2 = 0.13 xo_n2 = -0.13
.param hold = 0

* transition centres, a quarter period after each half's nominal sampling instant
.param move_e1 = {tclk + 5p + tbuf + 0*period + period/4}
.param move_e2 = {move_e1 + period}
.param move_e3 = {move_e1 + 2*period}
.param move_e4 = {move_e1 + 3*period + hold*ui}
.param move_e5 = {move_e1 + 4*period}
.param move_e6 = {move_e1 + 5*period}
.param move_o1 = {move_e1 + ui}
.param move_o2 = {move_o1 + period}
.param move_o3 = {move_o1 + 2*period + hold*ui}
.param move_o4 = {move_o1 + 3*period}
.param move_o5 = {move_o1 + 4*period}
.param move_o6 = {move_o1 + 5*period + hold*ui}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd    vdd  0  {vdd}
xbias  vdd  0  nbias  bias
Cw_nbias  nbias  0  {cwire}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* two inverters, the last one a fanout of about four into two slicers
.subckt tap1_clock_buffer in out vdd vss
Nn1  mid  in   vss  vss  nmos_slvt l=20n nfin=4
Np1  mid  in   vdd  vdd  pmos_slvt l=20n nfin=8
Nn2  out  mid  vss  vss  nmos_slvt l=20n nfin=12
Np2  out  mid  vdd  vdd  pmos_slvt l=20n nfin=24
Cw_mid  mid  vss  {cwire}
.ends tap1_clock_buffer

Vpclk0    pclk0    0  pulse(0 {vdd} {tclk} 10p 10p {ui - 10p} {period})
Vpclk180  pclk180  0  pulse(0 {vdd} {tclk + ui} 10p 10p {ui - 10p} {period})
xck0      pclk0    clk0    vdd  0  tap1_clock_buffer
xck180    pclk180  clk180  vdd  0  tap1_clock_buffer
Cw_clk0    clk0    0  {cwire}
Cw_clk180  clk180  0  {cwire}

* ------------------------------------------------------------------------------
* Summer inputs
* ------------------------------------------------------------------------------
* Decisions run 1 1 0 0 in bit order, so every even and every odd decision
* flips and each summer takes a full tap-1 step once a period. Cycle 0 starts
* the pattern with a large input.

.param xe0 = xsetup xe1 = xe_n xe2 = xe_p xe3 = xe_n2 xe4 = xe_p2 xe5 = xe_n2 xe6 = xe_p2
.param xo0 = {2*xsetup} xo1 = xo_n xo2 = xo_p xo3 = xo_n2 xo4 = xo_p2 xo5 = xo_n2 xo6 = xo_p2

Vin_e_p  in_e_p  0  pwl(0 {xcm+xe0/2}
+ {move_e1-edge/2} {xcm+xe0/2} {move_e1+edge/2} {xcm+xe1/2} {move_e2-edge/2} {xcm+xe1/2} {move_e2+edge/2} {xcm+xe2/2}
+ {move_e3-edge/2} {xcm+xe2/2} {move_e3+edge/2} {xcm+xe3/2} {move_e4-edge/2} {xcm+xe3/2} {move_e4+edge/2} {xcm+xe4/2}
+ {move_e5-edge/2} {xcm+xe4/2} {move_e5+edge/2} {xcm+xe5/2} {move_e6-edge/2} {xcm+xe5/2} {move_e6+edge/2} {xcm+xe6/2})
Vin_e_n  in_e_n  0  pwl(0 {xcm-xe0/2}
+ {move_e1-edge/2} {xcm-xe0/2} {move_e1+edge/2} {xcm-xe1/2} {move_e2-edge/2} {xcm-xe1/2} {move_e2+edge/2} {xcm-xe2/2}
+ {move_e3-edge/2} {xcm-xe2/2} {move_e3+edge/2} {xcm-xe3/2} {move_e4-edge/2} {xcm-xe3/2} {move_e4+edge/2} {xcm-xe4/2}
+ {move_e5-edge/2} {xcm-xe4/2} {move_e5+edge/2} {xcm-xe5/2} {move_e6-edge/2} {xcm-xe5/2} {move_e6+edge/2} {xcm-xe6/2})
Vin_o_p  in_o_p  0  pwl(0 {xcm+xo0/2}
+ {move_o1-edge/2} {xcm+xo0/2} {move_o1+edge/2} {xcm+xo1/2} {move_o2-edge/2} {xcm+xo1/2} {move_o2+edge/2} {xcm+xo2/2}
+ {move_o3-edge/2} {xcm+xo2/2} {move_o3+edge/2} {xcm+xo3/2} {move_o4-edge/2} {xcm+xo3/2} {move_o4+edge/2} {xcm+xo4/2}
+ {move_o5-edge/2} {xcm+xo4/2} {move_o5+edge/2} {xcm+xo5/2} {move_o6-edge/2} {xcm+xo5/2} {move_o6+edge/2} {xcm+xo6/2})
Vin_o_n  in_o_n  0  pwl(0 {xcm-xo0/2}
+ {move_o1-edge/2} {xcm-xo0/2} {move_o1+edge/2} {xcm-xo1/2} {move_o2-edge/2} {xcm-xo1/2} {move_o2+edge/2} {xcm-xo2/2}
+ {move_o3-edge/2} {xcm-xo2/2} {move_o3+edge/2} {xcm-xo3/2} {move_o4-edge/2} {xcm-xo3/2} {move_o4+edge/2} {xcm-xo4/2}
+ {move_o5-edge/2} {xcm-xo4/2} {move_o5+edge/2} {xcm-xo5/2} {move_o6-edge/2} {xcm-xo5/2} {move_o6+edge/2} {xcm-xo6/2})

* through the CTLE's output resistance
Rsrc_e_p  in_e_p  sum_in_e_p  {rsrc*rscale}
Rsrc_e_n  in_e_n  sum_in_e_n  {rsrc*rscale}
Rsrc_o_p  in_o_p  sum_in_o_p  {rsrc*rscale}
Rsrc_o_n  in_o_n  sum_in_o_n  {rsrc*rscale}
Cw_sum_in_e_p  sum_in_e_p  0  {cwire}
Cw_sum_in_e_n  sum_in_e_n  0  {cwire}
Cw_sum_in_o_p  sum_in_o_p  0  {cwire}
Cw_sum_in_o_n  sum_in_o_n  0  {cwire}

* ------------------------------------------------------------------------------
* Even half
* ------------------------------------------------------------------------------

xsum_e  sum_in_e_p sum_in_e_n sum_e_p sum_e_n d_o d_ob d_e d_eb
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd 0  summer
xslc_e  sum_e_p sum_e_n clk0 d_e d_eb
+ trim_even7 trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 nbias vdd 0  slicer
xerr    sum_e_p sum_e_n clk0 e_even level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd 0  error_slicer

* ------------------------------------------------------------------------------
* Odd half
* ------------------------------------------------------------------------------

xsum_o  sum_in_o_p sum_in_o_n sum_o_p sum_o_n d_e d_eb d_o d_ob
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_4 h2_3 h2_2 h2_1 h2_0 tap_en nbias vdd 0  summer
xslc_o  sum_o_p sum_o_n clk180 d_o d_ob
+ trim_odd7 trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0 nbias vdd 0  slicer
xdummy  sum_o_p sum_o_n clk180 e_dummy level5 level4 level3 level2 level1 level0
+ trim_error7 trim_error6 trim_error5 trim_error4 trim_error3 trim_error2 trim_error1 trim_error0 err_en nbias vdd 0  error_slicer

* ------------------------------------------------------------------------------
* Decision loads
* ------------------------------------------------------------------------------
* The deserialiser's input stage on each data decision, and the wires.

Ndes_e_n  des_e  d_e  0    0    nmos_lvt l=20n nfin=2
Ndes_e_p  des_e  d_e  vdd  vdd  pmos_lvt l=20n nfin=2
Ndes_o_n  des_o  d_o  0    0    nmos_lvt l=20n nfin=2
Ndes_o_p  des_o  d_o  vdd  vdd  pmos_lvt l=20n nfin=2
Cw_des_e  des_e  0  {cwire}
Cw_des_o  des_o  0  {cwire}

Cw_sum_e_p  sum_e_p  0  {cwire*wirefactor}
Cw_sum_e_n  sum_e_n  0  {cwire*wirefactor}
Cw_sum_o_p  sum_o_p  0  {cwire*wirefactor}
Cw_sum_o_n  sum_o_n  0  {cwire*wirefactor}
Cw_d_e      d_e      0  {cwire*wirefactor}
Cw_d_eb     d_eb     0  {cwire*wirefactor}
Cw_d_o      d_o      0  {cwire*wirefactor}
Cw_d_ob     d_ob     0  {cwire*wirefactor}
Cw_e_even   e_even   0  {cwire}
Cw_e_dummy  e_dummy  0  {cwire}

* latches start in the state the pattern expects, not at their metastable point
.ic v(d_e)=0 v(d_eb)=0.6 v(d_o)=0 v(d_ob)=0.6

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* h1 at full scale, h2 off so that only tap 1 moves the summers, trims at
* mid-scale, error slicer enabled at mid level.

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

* --------------------------------------------------------------------------
* Calibration run
* --------------------------------------------------------------------------
* Two input levels per half and polarity, aimed at 40 mV and 28 mV of slicer
* input from a nominal gain of 1.6 and h1 of 85 mV. The secant through the two
* sampled values gives the input for 20 mV at the sampling instant.
* Both runs take steps of up to 2 ps. Against 1 ps that moved the settling
* time by 0.1 ps and the settled tap-1 share by 1 % at most, at tt, ss_hot
* and ss_cold.

let gain = 1.6
let h1 = 0.085
let ya = 0.040
let yb = 0.028
let xepa = (ya - h1)/gain
let xena = (h1 - ya)/gain
let xopa = (ya + h1)/gain
let xona = -(ya + h1)/gain
let xepb = (yb - h1)/gain
let xenb = (h1 - yb)/gain
let xopb = (yb + h1)/gain
let xonb = -(yb + h1)/gain
alterparam xe_p = $&xepa
alterparam xe_n = $&xena
alterparam xo_p = $&xopa
alterparam xo_n = $&xona
alterparam xe_p2 = $&xepb
alterparam xe_n2 = $&xenb
alterparam xo_p2 = $&xopb
alterparam xo_n2 = $&xonb
alterparam hold = 0
reset
tran 2p 840p 0 2p

let half = v(vdd)[0]/2
let ye = v(sum_e_p) - v(sum_e_n)
let yo = v(sum_o_p) - v(sum_o_n)
meas tran cal_clk_e1 when v(clk0)=$&half rise=2
meas tran cal_clk_e2 when v(clk0)=$&half rise=3
meas tran cal_clk_e3 when v(clk0)=$&half rise=4
meas tran cal_clk_e4 when v(clk0)=$&half rise=5
meas tran cal_clk_o1 when v(clk180)=$&half rise=2
meas tran cal_clk_o2 when v(clk180)=$&half rise=3
meas tran cal_clk_o3 when v(clk180)=$&half rise=4
meas tran cal_clk_o4 when v(clk180)=$&half rise=5
meas tran cal_ye1 find ye at=$&cal_clk_e1
meas tran cal_ye2 find ye at=$&cal_clk_e2
meas tran cal_ye3 find ye at=$&cal_clk_e3
meas tran cal_ye4 find ye at=$&cal_clk_e4
meas tran cal_yo1 find yo at=$&cal_clk_o1
meas tran cal_yo2 find yo at=$&cal_clk_o2
meas tran cal_yo3 find yo at=$&cal_clk_o3
meas tran cal_yo4 find yo at=$&cal_clk_o4

* every calibration sample must already carry the intended decision
let calsign = (cal_ye1 lt 0) & (cal_ye2 gt 0) & (cal_ye3 lt 0) & (cal_ye4 gt 0)
let calsign = calsign & (cal_yo1 lt 0) & (cal_yo2 gt 0) & (cal_yo3 lt 0) & (cal_yo4 gt 0)
if calsign = 0
  echo "tap1: calibration decisions do not follow the pattern, no figures"
  quit 1
end

* secant per half and polarity
let xep = xepb + (0.020 - cal_ye4)*(xepa - xepb)/(cal_ye2 - cal_ye4)
let xen = xenb + (-0.020 - cal_ye3)*(xena - xenb)/(cal_ye1 - cal_ye3)
let xop = xopb + (0.020 - cal_yo4)*(xopa - xopb)/(cal_yo2 - cal_yo4)
let xon = xonb + (-0.020 - cal_yo3)*(xona - xonb)/(cal_yo1 - cal_yo3)

* --------------------------------------------------------------------------
* Measured run
* --------------------------------------------------------------------------
* The solved levels on every cycle. Steps launched in cycles 2 and 5 are
* measured, each followed by a hold cycle that gives its final value.

alterparam xe_p = $&xep
alterparam xe_n = $&xen
alterparam xo_p = $&xop
alterparam xo_n = $&xon
alterparam xe_p2 = $&xep
alterparam xe_n2 = $&xen
alterparam xo_p2 = $&xop
alterparam xo_n2 = $&xon
alterparam hold = 1
reset
tran 2p 1170p 0 2p

let ui = 83.3333e-12
let half = v(vdd)[0]/2
let ye = v(sum_e_p) - v(sum_e_n)
let yo = v(sum_o_p) - v(sum_o_n)
meas tran clk_e2 when v(clk0)=$&half rise=3
meas tran clk_e3 when v(clk0)=$&half rise=4
meas tran clk_e5 when v(clk0)=$&half rise=6
meas tran clk_e6 when v(clk0)=$&half rise=7
meas tran clk_o2 when v(clk180)=$&half rise=3
meas tran clk_o3 when v(clk180)=$&half rise=4
meas tran clk_o5 when v(clk180)=$&half rise=6
meas tran clk_o6 when v(clk180)=$&half rise=7

* slicer input at each measured sampling instant
meas tran vin_e2 find ye at=$&clk_e2
meas tran vin_e5 find ye at=$&clk_e5
meas tran vin_o2 find yo at=$&clk_o2
meas tran vin_o5 find yo at=$&clk_o5

* odd summer, steps launched by the even slicer
let final_from = clk_e3 - 40e-12
let final_to = clk_e3 - 5e-12
let window_to = clk_e2 + ui
meas tran odd2_start find yo at=$&clk_e2
meas tran odd2_final avg yo from=$&final_from to=$&final_to
let odd2_step = odd2_final - odd2_start
let odd2_error = abs(yo - odd2_final)/abs(odd2_step)
meas tran odd2_settled when odd2_error=0.1 cross=LAST from=$&clk_e2 to=$&window_to
meas tran odd2_at_ui find yo at=$&window_to

let final_from = clk_e6 - 40e-12
let final_to = clk_e6 - 5e-12
let window_to = clk_e5 + ui
meas tran odd5_start find yo at=$&clk_e5
meas tran odd5_final avg yo from=$&final_from to=$&final_to
let odd5_step = odd5_final - odd5_start
let odd5_error = abs(yo - odd5_final)/abs(odd5_step)
meas tran odd5_settled when odd5_error=0.1 cross=LAST from=$&clk_e5 to=$&window_to
meas tran odd5_at_ui find yo at=$&window_to

* even summer, steps launched by the odd slicer
let final_from = clk_o3 - 40e-12
let final_to = clk_o3 - 5e-12
let window_to = clk_o2 + ui
meas tran even2_start find ye at=$&clk_o2
meas tran even2_final avg ye from=$&final_from to=$&final_to
let even2_step = even2_final - even2_start
let even2_error = abs(ye - even2_final)/abs(even2_step)
meas tran even2_settled when even2_error=0.1 cross=LAST from=$&clk_o2 to=$&window_to
meas tran even2_at_ui find ye at=$&window_to

let final_from = clk_o6 - 40e-12
let final_to = clk_o6 - 5e-12
let window_to = clk_o5 + ui
meas tran even5_start find ye at=$&clk_o5
meas tran even5_final avg ye from=$&final_from to=$&final_to
let even5_step = even5_final - even5_start
let even5_error = abs(ye - even5_final)/abs(even5_step)
meas tran even5_settled when even5_error=0.1 cross=LAST from=$&clk_o5 to=$&window_to
meas tran even5_at_ui find ye at=$&window_to

* --------------------------------------------------------------------------
* Checks and figures
* --------------------------------------------------------------------------
* Every step must have the expected sign and size, every slicer input must be
* within 2 mV of 20 mV, and every step must sit inside its band one UI after
* launch. Otherwise settle_ps is left out.

let odd2_fraction = (odd2_at_ui - odd2_start)/odd2_step
let odd5_fraction = (odd5_at_ui - odd5_start)/odd5_step
let even2_fraction = (even2_at_ui - even2_start)/even2_step
let even5_fraction = (even5_at_ui - even5_start)/even5_step
let to_odd = (odd2_settled - clk_e2)*(odd2_settled - clk_e2 gt odd5_settled - clk_e5)
let to_odd = to_odd + (odd5_settled - clk_e5)*(odd2_settled - clk_e2 le odd5_settled - clk_e5)
let to_even = (even2_settled - clk_o2)*(even2_settled - clk_o2 gt even5_settled - clk_o5)
let to_even = to_even + (even5_settled - clk_o5)*(even2_settled - clk_o2 le even5_settled - clk_o5)
let settle_to_odd_ps = to_odd*1e12
let settle_to_even_ps = to_even*1e12
let settle = settle_to_odd_ps*(to_odd gt to_even) + settle_to_even_ps*(to_odd le to_even)
let f1_odd = odd2_fraction*(odd2_fraction lt odd5_fraction) + odd5_fraction*(odd2_fraction ge odd5_fraction)
let f1_even = even2_fraction*(even2_fraction lt even5_fraction) + even5_fraction*(even2_fraction ge even5_fraction)
let a = abs(vin_e2)
let b = abs(vin_e5)
let c = abs(vin_o2)
let d = abs(vin_o5)
let ab = a*(a lt b) + b*(a ge b)
let cd = c*(c lt d) + d*(c ge d)
let vin_min_mv = 1e3*(ab*(ab lt cd) + cd*(ab ge cd))
let ab = a*(a gt b) + b*(a le b)
let cd = c*(c gt d) + d*(c le d)
let vin_max_mv = 1e3*(ab*(ab gt cd) + cd*(ab le cd))
let a = abs(odd2_step)
let b = abs(odd5_step)
let c = abs(even2_step)
let d = abs(even5_step)
let ab = a*(a lt b) + b*(a ge b)
let cd = c*(c lt d) + d*(c ge d)
let step_min_mv = 1e3*(ab*(ab lt cd) + cd*(ab ge cd))
let fraction_low = f1_odd*(f1_odd lt f1_even) + f1_even*(f1_odd ge f1_even)
let a = odd2_fraction
let b = odd5_fraction
let c = even2_fraction
let d = even5_fraction
let ab = a*(a gt b) + b*(a le b)
let cd = c*(c gt d) + d*(c le d)
let fraction_high = ab*(ab gt cd) + cd*(ab le cd)
print vin_min_mv vin_max_mv step_min_mv settle_to_even_ps settle_to_odd_ps fraction_low fraction_high

let ok = (vin_min_mv gt 18) & (vin_max_mv lt 22) & (step_min_mv gt 50)
let ok = ok & (fraction_low gt 0.9) & (fraction_high lt 1.1)
let ok = ok & (odd2_step lt 0) & (odd5_step gt 0) & (even2_step lt 0) & (even5_step gt 0)
if ok = 0
  echo "tap1: a check failed (slicer input, step size or sign, band at one UI), settle_ps not printed"
  quit 1
end
echo "settle_ps = $&settle"
echo "f1_even = $&f1_even"
echo "f1_odd = $&f1_odd"
.endc

.end
