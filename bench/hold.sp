hold bench: loopcap with cpbias in standby: leakage, droop, wake step, standby power
.param vcf=0.43 vct=0.60
.option method=trap reltol=1e-4 abstol=1e-11 cshunt=1e-17
vsup vdd 0 {vdd}
vcs ncs 0 {cspread}
* awake to 3 ns, standby to 303 ns, awake after
vhold hold_n 0 pwl(0 {vdd} 3n {vdd} 3.02n 0 303n 0 303.02n {vdd})
* the loop holds vcp until standby, then lets go for good
vsw sw 0 pwl(0 {vdd} 3n {vdd} 3.02n 0)
.model swi sw vt={0.5*vdd} vh=0.01 ron=1 roff=1e14
vz z 0 0
vzb zb 0 {vdd}
* steps of at most 0.5 ps across the wake edge (the note loop-wake-stall)
vbk bk 0 pwl(0 0 3.02995e-07 0 3.029955e-07 1 3.02996e-07 0 3.029965e-07 1 3.02997e-07 0 3.029975e-07 1 3.02998e-07 0 3.029985e-07 1 3.02999e-07 0 3.029995e-07 1 3.03e-07 0 3.030005e-07 1 3.03001e-07 0 3.030015e-07 1 3.03002e-07 0 3.030025e-07 1 3.03003e-07 0 3.030035e-07 1 3.03004e-07 0 3.030045e-07 1 3.03005e-07 0 3.030055e-07 1 3.03006e-07 0 3.030065e-07 1 3.03007e-07 0 3.030075e-07 1 3.03008e-07 0 3.030085e-07 1 3.03009e-07 0 3.030095e-07 1 3.0301e-07 0 3.030105e-07 1 3.03011e-07 0 3.030115e-07 1 3.03012e-07 0 3.030125e-07 1 3.03013e-07 0 3.030135e-07 1 3.03014e-07 0 3.030145e-07 1 3.03015e-07 0 3.030155e-07 1 3.03016e-07 0 3.030165e-07 1 3.03017e-07 0 3.030175e-07 1 3.03018e-07 0 3.030185e-07 1 3.03019e-07 0 3.030195e-07 1 3.0302e-07 0 3.030205e-07 1 3.03021e-07 0 3.030215e-07 1 3.03022e-07 0 3.030225e-07 1 3.03023e-07 0 3.030235e-07 1 3.03024e-07 0 3.030245e-07 1 3.03025e-07 0 3.030255e-07 1 3.03026e-07 0 3.030265e-07 1 3.03027e-07 0 3.030275e-07 1 3.03028e-07 0 3.030285e-07 1 3.03029e-07 0 3.030295e-07 1 3.0303e-07 0 3.030305e-07 1 3.03031e-07 0 3.030315e-07 1 3.03032e-07 0 3.030325e-07 1 3.03033e-07 0 3.030335e-07 1 3.03034e-07 0 3.030345e-07 1 3.03035e-07 0 3.030355e-07 1 3.03036e-07 0 3.030365e-07 1 3.03037e-07 0 3.030375e-07 1 3.03038e-07 0 3.030385e-07 1 3.03039e-07 0 3.030395e-07 1)
rbk bk 0 1k
* Vc at lo
vp_lo src_lo 0 {(vcf)*vdd}
s_lo src_lo vcp_lo sw 0 swi
ir_lo 0 vcap_lo pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
xcp_lo z zb z zb hold_n z z z z vcp_lo bp_lo bn_lo tl_lo th_lo cl_lo ch_lo vdd 0 cpbias
xlc_lo vcp_lo vcap_lo hold_n vdd 0 loopcap
cvm_lo vcp_lo 0 3f                $ vcmon's 80 input fins
* wire load
Cw_vcp_lo vcp_lo 0 {cwire*cspread}
Cw_bp_lo bp_lo 0 {cwire*cspread}
Cw_bn_lo bn_lo 0 {cwire*cspread}
Cw_tl_lo tl_lo 0 {cwire*cspread}
Cw_th_lo th_lo 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_ch_lo ch_lo 0 {cwire*cspread}
Cw_vcap_lo vcap_lo 0 {cwire*cspread}
* Vc at mid
vp_mid src_mid 0 {(0.5*(vcf+vct))*vdd}
s_mid src_mid vcp_mid sw 0 swi
ir_mid 0 vcap_mid pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
xcp_mid z zb z zb hold_n z z z z vcp_mid bp_mid bn_mid tl_mid th_mid cl_mid ch_mid vdd 0 cpbias
xlc_mid vcp_mid vcap_mid hold_n vdd 0 loopcap
cvm_mid vcp_mid 0 3f                $ vcmon's 80 input fins
* wire load
Cw_vcp_mid vcp_mid 0 {cwire*cspread}
Cw_bp_mid bp_mid 0 {cwire*cspread}
Cw_bn_mid bn_mid 0 {cwire*cspread}
Cw_tl_mid tl_mid 0 {cwire*cspread}
Cw_th_mid th_mid 0 {cwire*cspread}
Cw_cl_mid cl_mid 0 {cwire*cspread}
Cw_ch_mid ch_mid 0 {cwire*cspread}
Cw_vcap_mid vcap_mid 0 {cwire*cspread}
* Vc at hi
vp_hi src_hi 0 {(vct)*vdd}
s_hi src_hi vcp_hi sw 0 swi
ir_hi 0 vcap_hi pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
xcp_hi z zb z zb hold_n z z z z vcp_hi bp_hi bn_hi tl_hi th_hi cl_hi ch_hi vdd 0 cpbias
xlc_hi vcp_hi vcap_hi hold_n vdd 0 loopcap
cvm_hi vcp_hi 0 3f                $ vcmon's 80 input fins
* wire load
Cw_vcp_hi vcp_hi 0 {cwire*cspread}
Cw_bp_hi bp_hi 0 {cwire*cspread}
Cw_bn_hi bn_hi 0 {cwire*cspread}
Cw_tl_hi tl_hi 0 {cwire*cspread}
Cw_th_hi th_hi 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}
Cw_ch_hi ch_hi 0 {cwire*cspread}
Cw_vcap_hi vcap_hi 0 {cwire*cspread}
.tran 1p 309n 0 20p

.control
run
meas tran cs find v(ncs) at=0.5n
meas tran vd find v(vdd) at=0.5n
meas tran isb avg i(vsup) from=100n to=290n
let cf = 160e-15*cs
let tw = 260e-9
let va_lo = -9
meas tran va_lo find v(vcap_lo) at=30n
let vb_lo = -9
meas tran vb_lo find v(vcap_lo) at=290n
let h0_lo = -9
meas tran h0_lo find v(vcap_lo) at=2.9n
let h1_lo = -9
meas tran h1_lo find v(vcap_lo) at=4n
let w0_lo = -9
meas tran w0_lo find v(vcap_lo) at=302.5n
let w1_lo = -9
meas tran w1_lo find v(vcap_lo) at=306n
let w2_lo = -9
meas tran w2_lo find v(vcap_lo) at=308.5n
let p0_lo = -9
meas tran p0_lo find v(vcp_lo) at=292n
let p1_lo = -9
meas tran p1_lo find v(vcp_lo) at=302n
let q1_lo = -9
meas tran q1_lo find v(vcap_lo) at=302n
let d_lo = v(vcap_lo) - v(vcp_lo)
let r0_lo = -9
meas tran r0_lo find d_lo at=0.95n
let r1_lo = -9
meas tran r1_lo find d_lo at=1.75n
let va_mid = -9
meas tran va_mid find v(vcap_mid) at=30n
let vb_mid = -9
meas tran vb_mid find v(vcap_mid) at=290n
let h0_mid = -9
meas tran h0_mid find v(vcap_mid) at=2.9n
let h1_mid = -9
meas tran h1_mid find v(vcap_mid) at=4n
let w0_mid = -9
meas tran w0_mid find v(vcap_mid) at=302.5n
let w1_mid = -9
meas tran w1_mid find v(vcap_mid) at=306n
let w2_mid = -9
meas tran w2_mid find v(vcap_mid) at=308.5n
let p0_mid = -9
meas tran p0_mid find v(vcp_mid) at=292n
let p1_mid = -9
meas tran p1_mid find v(vcp_mid) at=302n
let q1_mid = -9
meas tran q1_mid find v(vcap_mid) at=302n
let d_mid = v(vcap_mid) - v(vcp_mid)
let r0_mid = -9
meas tran r0_mid find d_mid at=0.95n
let r1_mid = -9
meas tran r1_mid find d_mid at=1.75n
let va_hi = -9
meas tran va_hi find v(vcap_hi) at=30n
let vb_hi = -9
meas tran vb_hi find v(vcap_hi) at=290n
let h0_hi = -9
meas tran h0_hi find v(vcap_hi) at=2.9n
let h1_hi = -9
meas tran h1_hi find v(vcap_hi) at=4n
let w0_hi = -9
meas tran w0_hi find v(vcap_hi) at=302.5n
let w1_hi = -9
meas tran w1_hi find v(vcap_hi) at=306n
let w2_hi = -9
meas tran w2_hi find v(vcap_hi) at=308.5n
let p0_hi = -9
meas tran p0_hi find v(vcp_hi) at=292n
let p1_hi = -9
meas tran p1_hi find v(vcp_hi) at=302n
let q1_hi = -9
meas tran q1_hi find v(vcap_hi) at=302n
let d_hi = v(vcap_hi) - v(vcp_hi)
let r0_hi = -9
meas tran r0_hi find d_hi at=0.95n
let r1_hi = -9
meas tran r1_hi find d_hi at=1.75n
* a measure that found nothing keeps -9
let bad = 0
if va_lo < -8
  let bad = 1
end
if vb_lo < -8
  let bad = 1
end
if h0_lo < -8
  let bad = 1
end
if h1_lo < -8
  let bad = 1
end
if w0_lo < -8
  let bad = 1
end
if w1_lo < -8
  let bad = 1
end
if w2_lo < -8
  let bad = 1
end
if p0_lo < -8
  let bad = 1
end
if p1_lo < -8
  let bad = 1
end
if q1_lo < -8
  let bad = 1
end
if r0_lo < -8
  let bad = 1
end
if r1_lo < -8
  let bad = 1
end
if va_mid < -8
  let bad = 1
end
if vb_mid < -8
  let bad = 1
end
if h0_mid < -8
  let bad = 1
end
if h1_mid < -8
  let bad = 1
end
if w0_mid < -8
  let bad = 1
end
if w1_mid < -8
  let bad = 1
end
if w2_mid < -8
  let bad = 1
end
if p0_mid < -8
  let bad = 1
end
if p1_mid < -8
  let bad = 1
end
if q1_mid < -8
  let bad = 1
end
if r0_mid < -8
  let bad = 1
end
if r1_mid < -8
  let bad = 1
end
if va_hi < -8
  let bad = 1
end
if vb_hi < -8
  let bad = 1
end
if h0_hi < -8
  let bad = 1
end
if h1_hi < -8
  let bad = 1
end
if w0_hi < -8
  let bad = 1
end
if w1_hi < -8
  let bad = 1
end
if w2_hi < -8
  let bad = 1
end
if p0_hi < -8
  let bad = 1
end
if p1_hi < -8
  let bad = 1
end
if q1_hi < -8
  let bad = 1
end
if r0_hi < -8
  let bad = 1
end
if r1_hi < -8
  let bad = 1
end
if bad > 0
  echo "hold bench: a measure found nothing"
else
  let leak_lo_na = 1e9*cf*(vb_lo - va_lo)/tw
  let hold_lo_mv = 1e3*(h1_lo - h0_lo)
  let edge_lo_mv = 1e3*(w1_lo - w0_lo)
  let wake_lo_mv = hold_lo_mv + edge_lo_mv
  let after_lo_mv = 1e3*(w2_lo - w1_lo)
  let vcp_lo_mv = 1e3*(p1_lo - q1_lo)
  let drift_lo_mv = 1e3*(p1_lo - p0_lo)
  let ron_lo_kohm = (r1_lo - r0_lo)/10e-6/1e3
  let leak_mid_na = 1e9*cf*(vb_mid - va_mid)/tw
  let hold_mid_mv = 1e3*(h1_mid - h0_mid)
  let edge_mid_mv = 1e3*(w1_mid - w0_mid)
  let wake_mid_mv = hold_mid_mv + edge_mid_mv
  let after_mid_mv = 1e3*(w2_mid - w1_mid)
  let vcp_mid_mv = 1e3*(p1_mid - q1_mid)
  let drift_mid_mv = 1e3*(p1_mid - p0_mid)
  let ron_mid_kohm = (r1_mid - r0_mid)/10e-6/1e3
  let leak_hi_na = 1e9*cf*(vb_hi - va_hi)/tw
  let hold_hi_mv = 1e3*(h1_hi - h0_hi)
  let edge_hi_mv = 1e3*(w1_hi - w0_hi)
  let wake_hi_mv = hold_hi_mv + edge_hi_mv
  let after_hi_mv = 1e3*(w2_hi - w1_hi)
  let vcp_hi_mv = 1e3*(p1_hi - q1_hi)
  let drift_hi_mv = 1e3*(p1_hi - p0_hi)
  let ron_hi_kohm = (r1_hi - r0_hi)/10e-6/1e3
  let leak_na = max(abs(leak_lo_na), max(abs(leak_mid_na), abs(leak_hi_na)))
  let droop_mv_10us = 1e3*leak_na*1e-9*10e-6/cf
  let wake_step_mv = max(abs(wake_lo_mv), max(abs(wake_mid_mv), abs(wake_hi_mv)))
  let edge_step_mv = max(abs(edge_lo_mv), max(abs(edge_mid_mv), abs(edge_hi_mv)))
  let hold_step_mv = max(abs(hold_lo_mv), max(abs(hold_mid_mv), abs(hold_hi_mv)))
  let after_wake_mv = max(abs(after_lo_mv), max(abs(after_mid_mv), abs(after_hi_mv)))
  let standby_vcp_mv = max(abs(vcp_lo_mv), max(abs(vcp_mid_mv), abs(vcp_hi_mv)))
  let standby_vcp_drift_mv = max(abs(drift_lo_mv), max(abs(drift_mid_mv), abs(drift_hi_mv)))
  let ron_kohm = max(ron_lo_kohm, max(ron_mid_kohm, ron_hi_kohm))
  let standby_uw = -1e6*isb*vd/3
  echo "leak_na = $&leak_na"
  echo "leak_lo_na = $&leak_lo_na"
  echo "leak_mid_na = $&leak_mid_na"
  echo "leak_hi_na = $&leak_hi_na"
  echo "droop_mv_10us = $&droop_mv_10us"
  echo "wake_step_mv = $&wake_step_mv"
  echo "wake_lo_mv = $&wake_lo_mv"
  echo "wake_mid_mv = $&wake_mid_mv"
  echo "wake_hi_mv = $&wake_hi_mv"
  echo "edge_step_mv = $&edge_step_mv"
  echo "hold_step_mv = $&hold_step_mv"
  echo "after_wake_mv = $&after_wake_mv"
  echo "standby_vcp_mv = $&standby_vcp_mv"
  echo "vcp_lo_mv = $&vcp_lo_mv"
  echo "vcp_mid_mv = $&vcp_mid_mv"
  echo "vcp_hi_mv = $&vcp_hi_mv"
  echo "standby_vcp_drift_mv = $&standby_vcp_drift_mv"
  echo "ron_kohm = $&ron_kohm"
  echo "standby_uw = $&standby_uw"
end
.endc
.end
