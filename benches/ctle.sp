* ctle -- CTLE boost at 6 GHz over the received swing, real front end and loads
* ==============================================================================
* ctle.sp -- CTLE boost, linearity and common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd       0  {vdd}
Vddterm  vddterm   0  {vdd}
Vddctle  vdd_ctle  0  {vdd}
xbias    vdd  0  nbias  bias

* ------------------------------------------------------------------------------
* Pad, driver and termination
* ------------------------------------------------------------------------------
* The DRAM driver is a 40 ohm source. Its level is moved between the low end
* of the swing, vdd/2 (pad near vref) and vdd (pad at the high end). The low
* end is set so that the pad sits at 0.444 vdd, the level of a long run of
* zeros into an exact 50 ohm, because termination code 20 is 50 ohm only at
* tt.

Vdrive   drive  0     dc 0 ac 1
Rdrive   drive  pad   40
Cpad     pad    0     250f

Vodt_on   odt_on   0  0
Vodt_off  odt_off  0  {vdd}
xterm  pad vddterm 0 odt_on odt_off odt_on odt_off odt_off  termination

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Code 37 (100101) puts vref at 0.722 vdd.

Vhigh  high  0  {vdd}
xvref  vref vdd 0 high 0 0 high 0 high  vref

* ------------------------------------------------------------------------------
* CTLE
* ------------------------------------------------------------------------------

Vcal    cal    0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0
xctle  pad vref outp outn cal code2 code1 code0 nbias vdd_ctle 0  ctle

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Both summers with tap codes at zero. Their outputs carry a few femtofarads
* for the slicer inputs.

Vddsum    vdd_sum  0  {vdd}
Vtap_on   tap_on   0  {vdd}
xsum_e  outp outn sum_e_p sum_e_n tap_on 0 tap_on 0
+ 0 0 0 0 0 0 0 0 0 0 0 tap_on nbias vdd_sum 0  summer
xsum_o  outp outn sum_o_p sum_o_n tap_on 0 tap_on 0
+ 0 0 0 0 0 0 0 0 0 0 0 tap_on nbias vdd_sum 0  summer
Cslicer_e_p  sum_e_p  0  4f
Cslicer_e_n  sum_e_n  0  4f
Cslicer_o_p  sum_o_p  0  4f
Cslicer_o_n  sum_o_n  0  4f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each point is one operating point and two single-frequency AC runs, 1 kHz
* for the dc gain and 6 GHz for the boost. The gain is diff out over pad minus
* vref, so the pad pole and any ripple on vref are divided out. Every vector is
* destroyed before the next run, so a run that fails leaves nothing stale.

.control
set noaskquit

* results are kept in the const plot, analysis plots are dropped after use
op
let vdd_now = v(vdd)
set vdd_value = "$&vdd_now"
setplot const
destroy all
let vdd_level = $vdd_value
let drive_level = vector(3)
let drive_level[1] = vdd_level/2
let drive_level[2] = vdd_level

* pad at 0.444 vdd for the low end, one secant step from the driver at zero
alter vdrive dc = 0
op
let pad_zero = v(pad)
set pad_zero_value = "$&pad_zero"
alter vdrive dc = -0.1
op
let pad_below = v(pad)
set pad_below_value = "$&pad_below"
setplot const
destroy all
let pad_zero = $pad_zero_value
let pad_below = $pad_below_value
let drive_level[0] = -0.1*(pad_zero - 0.4444*vdd_level)/(pad_zero - pad_below)

let boost = vector(8)
let point_gain = vector(3)
let point_boost_max = vector(3)
let point_boost_min = vector(3)
let out_cm = 0
let ctle_power = 0
let summer_cm = 0
let summer_power = 0
let point_pad = vector(3)
let point_summer = vector(3)
let point_sink = vector(3)
let point_tail_ep = vector(3)
let point_tail_en = vector(3)
let point_tail_op = vector(3)
let point_tail_on = vector(3)

let point = 0
while point < 3
  let level = drive_level[point]
  alter vdrive dc = level

  let code = 0
  while code < 8
    let bit2 = floor(code/4)
    let bit1 = floor(code/2) - 2*bit2
    let bit0 = code - 2*floor(code/2)
    let wanted = (point eq 1) or (code eq 0) or (code eq 7)
    if wanted
      alter vcode2 dc = bit2*vdd_level
      alter vcode1 dc = bit1*vdd_level
      alter vcode0 dc = bit0*vdd_level

      op
      let supply = -i(vddctle)
      let cm = (v(outp) + v(outn))/2
      let sum_supply = -i(vddsum)
      let sum_cm = (v(sum_e_p) + v(sum_e_n))/2
      let pad_now = v(pad)
      let y_now = v(sum_e_p) - v(sum_e_n)
      let sink = v(xctle.source_in) - @n.xctle.nsink_in[vdssat]
      let tail_ep = v(xsum_e.source_p) - @n.xsum_e.ntail_p[vdssat]
      let tail_en = v(xsum_e.source_n) - @n.xsum_e.ntail_n[vdssat]
      let tail_op = v(xsum_o.source_p) - @n.xsum_o.ntail_p[vdssat]
      let tail_on = v(xsum_o.source_n) - @n.xsum_o.ntail_n[vdssat]
      set supply_value = "$&supply"
      set cm_value = "$&cm"
      set sum_supply_value = "$&sum_supply"
      set sum_cm_value = "$&sum_cm"
      set pad_value = "$&pad_now"
      set y_value = "$&y_now"
      set sink_value = "$&sink"
      set tail_ep_value = "$&tail_ep"
      set tail_en_value = "$&tail_en"
      set tail_op_value = "$&tail_op"
      set tail_on_value = "$&tail_on"
      ac lin 1 1k 1k
      let gain = mag(v(outp) - v(outn))/mag(v(pad) - v(vref))
      set gain_dc_value = "$&gain"
      ac lin 1 6g 6g
      let gain = mag(v(outp) - v(outn))/mag(v(pad) - v(vref))
      set gain_6g_value = "$&gain"
      setplot const
      destroy all

      let gain_dc = $gain_dc_value
      let boost_db = db($gain_6g_value/gain_dc)
      if point eq 1
        let boost[code] = boost_db
      end
      if code eq 0
        let point_gain[point] = gain_dc
        let point_boost_min[point] = boost_db
        let point_pad[point] = $pad_value
        let point_summer[point] = $y_value
        let point_sink[point] = $sink_value
        let point_tail_ep[point] = $tail_ep_value
        let point_tail_en[point] = $tail_en_value
        let point_tail_op[point] = $tail_op_value
        let point_tail_on[point] = $tail_on_value
        if point eq 1
          let out_cm = $cm_value
          let ctle_power = $supply_value*vdd_level
          let summer_cm = $sum_cm_value
          let summer_power = $sum_supply_value*vdd_level
        end
      end
      if code eq 7
        let point_boost_max[point] = boost_db
      end
    end
    let code = code + 1
  end
  let point = point + 1
end

* locked figures, one line for each operating point
let low = point_boost_max[0]
let middle = point_boost_max[1]
let high = point_boost_max[2]
echo "boost_max_db = $&low"
echo "boost_max_db = $&middle"
echo "boost_max_db = $&high"
let low = point_boost_min[0]
let middle = point_boost_min[1]
let high = point_boost_min[2]
echo "boost_min_db = $&low"
echo "boost_min_db = $&middle"
echo "boost_min_db = $&high"

* datasheet figures, pad near vref unless named
let step_max = 0
let code = 1
while code < 8
  let step = boost[code] - boost[code - 1]
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let code = 0
while code < 8
  let value = boost[code]
  set code_text = "$&code"
  echo "boost_code{$code_text}_db = $&value"
  let code = code + 1
end
let gain_dc_db = db(point_gain[1])
let ratio_low = point_gain[0]/point_gain[1]
let ratio_high = point_gain[2]/point_gain[1]
let power_mw = ctle_power*1000
echo "boost_step_max_db = $&step_max"
echo "gain_dc_db = $&gain_dc_db"
echo "gain_ratio_low = $&ratio_low"
echo "gain_ratio_high = $&ratio_high"
echo "output_cm_v = $&out_cm"
echo "power_mw = $&power_mw"

* pad to summer, and the room under every current source at both swing ends
let frontend_gain = (point_summer[2] - point_summer[0])/(point_pad[2] - point_pad[0])
let frontend_gain_db = db(frontend_gain)
let pad_low = point_pad[0]
let pad_high = point_pad[2]
let summer_power_mw = summer_power*1000
echo "frontend_gain_dc_db = $&frontend_gain_db"
echo "pad_low_v = $&pad_low"
echo "pad_high_v = $&pad_high"
echo "summer_cm_v = $&summer_cm"
echo "summer_power_mw = $&summer_power_mw"
let margin_min = 1
foreach end 0 2
  if $end eq 0
    set end_name = low
  else
    set end_name = high
  end
  let sink_mv = 1000*point_sink[$end]
  let tail_ep_mv = 1000*point_tail_ep[$end]
  let tail_en_mv = 1000*point_tail_en[$end]
  let tail_op_mv = 1000*point_tail_op[$end]
  let tail_on_mv = 1000*point_tail_on[$end]
  echo "sat_margin_ctle_sink_{$end_name}_mv = $&sink_mv"
  echo "sat_margin_summer_even_tail_p_{$end_name}_mv = $&tail_ep_mv"
  echo "sat_margin_summer_even_tail_n_{$end_name}_mv = $&tail_en_mv"
  echo "sat_margin_summer_odd_tail_p_{$end_name}_mv = $&tail_op_mv"
  echo "sat_margin_summer_odd_tail_n_{$end_name}_mv = $&tail_on_mv"
  let margin_min = margin_min*(margin_min lt point_sink[$end]) + point_sink[$end]*(margin_min ge point_sink[$end])
  let margin_min = margin_min*(margin_min lt point_tail_ep[$end]) + point_tail_ep[$end]*(margin_min ge point_tail_ep[$end])
  let margin_min = margin_min*(margin_min lt point_tail_en[$end]) + point_tail_en[$end]*(margin_min ge point_tail_en[$end])
  let margin_min = margin_min*(margin_min lt point_tail_op[$end]) + point_tail_op[$end]*(margin_min ge point_tail_op[$end])
  let margin_min = margin_min*(margin_min lt point_tail_on[$end]) + point_tail_on[$end]*(margin_min ge point_tail_on[$end])
end
let margin_min_mv = 1000*margin_min
echo "sat_margin_min_mv = $&margin_min_mv"
.endc

.end
