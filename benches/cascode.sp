Output resistance and compliance of both cascodes against a simple mirror of the same unit
.param unit=16u

Vdd vdd 0 {vdd}

* WIDE-SWING CASCODE, TWO UNITS A SIDE
Iin_w vdd in_w {2*unit}
Ibias vdd vbias {1.75*unit}
Xw in_w out_w vbias 0 0 cascode_wide
Vw out_w 0 0.6

* REGULATED CASCODE, TWO UNITS A SIDE
Iin_r vdd in_r {2*unit}
Iload vbp 0 {unit/4}
Xr in_r out_r vbp vdd 0 0 cascode_regulated
Er follow_r 0 out_w 0 1
Vr follow_r out_r 0

* SIMPLE MIRROR, TWO UNITS A SIDE
Iin_s vdd in_s {2*unit}
Xs1 in_s in_s 0 0 unit_nmos
Xs2 in_s in_s 0 0 unit_nmos
Xs3 out_s in_s 0 0 unit_nmos
Xs4 out_s in_s 0 0 unit_nmos
* the simple mirror's output follows the swept one
Es follow 0 out_w 0 1
Vs follow out_s 0

.control
set num_threads=1
dc Vw 0 1.08 0.005
let vout = v(out_w)
let iw = abs(i(Vw))
let is = abs(i(Vs))
let ir = abs(i(Vr))
* 0.6 V is point 120 of the sweep; resistances come from the points either side.
let dv = vout[121] - vout[119]
let rw06 = dv/abs(iw[121] - iw[119])
let rs06 = dv/abs(is[121] - is[119])
let rr06 = dv/abs(ir[121] - ir[119])
let rout_wide_mohm = rw06/1e6
let rout_simple_mohm = rs06/1e6
let rout_gain = rw06/rs06
let rout_regulated_mohm = rr06/1e6
let rout_gain_regulated = rr06/rs06
* Going down from 0.6 V, stop where the output resistance falls below half its value there,
* that is where the current changes by more than twice as much over the same step.
let k = 120
while k > 1 and abs(iw[k] - iw[k - 2]) le 2*dv/rw06
  let k = k - 1
end
let compliance_wide_v = vout[k]
let k = 120
while k > 1 and abs(is[k] - is[k - 2]) le 2*dv/rs06
  let k = k - 1
end
let compliance_simple_v = vout[k]
let k = 120
while k > 1 and abs(ir[k] - ir[k - 2]) le 2*dv/rr06
  let k = k - 1
end
let compliance_regulated_v = vout[k]
echo rout_wide_mohm = $&rout_wide_mohm
echo rout_simple_mohm = $&rout_simple_mohm
echo rout_gain = $&rout_gain
echo rout_regulated_mohm = $&rout_regulated_mohm
echo rout_gain_regulated = $&rout_gain_regulated
echo compliance_wide_v = $&compliance_wide_v
echo compliance_simple_v = $&compliance_simple_v
echo compliance_regulated_v = $&compliance_regulated_v
* Ratio error at 0.4 V and 0.6 V, points 80 and 120, the range of the comparator node
let iin = @iin_w[dc]
let ratio_error_simple_04_pct = (is[80]/iin - 1)*100
let ratio_error_simple_06_pct = (is[120]/iin - 1)*100
let ratio_error_wide_04_pct = (iw[80]/iin - 1)*100
let ratio_error_wide_06_pct = (iw[120]/iin - 1)*100
let ratio_error_regulated_04_pct = (ir[80]/iin - 1)*100
let ratio_error_regulated_06_pct = (ir[120]/iin - 1)*100
echo ratio_error_simple_04_pct = $&ratio_error_simple_04_pct
echo ratio_error_simple_06_pct = $&ratio_error_simple_06_pct
echo ratio_error_wide_04_pct = $&ratio_error_wide_04_pct
echo ratio_error_wide_06_pct = $&ratio_error_wide_06_pct
echo ratio_error_regulated_04_pct = $&ratio_error_regulated_04_pct
echo ratio_error_regulated_06_pct = $&ratio_error_regulated_06_pct
.endc
.end
