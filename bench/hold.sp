hold bench: hold-switch leakage, droop, wake step and on-resistance of loopcap
* All copies of loopcap share one hold_n: awake until 3 ns, standby from 3 ns to 430 ns, awake after.
* Leakage: six copies, vcap charged to 0.43, 0.60 or 0.78 x vdd through the closed switch; in standby
*   vcp is held by a source either at the same level or at the opposite end of the range (moved at
*   4-5 ns). The droop of vcap from 20 ns to 420 ns gives the leakage, referred to the ideal capacitor:
*   I = 160 fF x cspread x dV/dt (the droop that the loop sees, whatever the parasitic capacitance).
* Wake step and on-resistance: three copies whose vcp is driven through an ideal switch until standby
*   and then floats on its own 5 fF x cspread, as the bias leaves it. From 1.0 to 1.8 ns a 10 uA
*   current into vcap gives R_on = (v(vcap) - v(vcp)) / 10 uA. Steps are read 0.1 ns before and
*   1 ns after standby starts, and 0.5 ns before and 2 ns after wake: the switches' charge and vcp's
*   charge sharing together.
* Prints:
*   leak_na        worst |leakage| over the six copies (nA); leak_lo_na, leak_mid_na, leak_hi_na per level
*                  (worse of same and opposite vcp), signed: negative means vcap falls
*   droop_mv_10us  leak_na over 10 us on 160 fF x cspread (mV)
*   wake_step_mv   worst |net step| of a standby cycle over the three levels (mV): the step on entering
*                  standby plus the step at wake, the droop in between left out; this is how far vcap
*                  lands at wake from where droop alone would put it (wake_lo_mv .. signed, per level)
*   edge_step_mv   worst |vcap step| at the wake edge alone, against the held level (edge_lo_mv ..)
*   hold_step_mv   worst |vcap step| on entering standby (hold_lo_mv ..)
*   ron_kohm       worst on-resistance from vcp to vcap over the three levels (kohm)
*   standby_uw     supply power of one loopcap in standby (the follower and leakage), for the record
.option method=trap reltol=1e-4

vsup vdd 0 {vdd}
* cspread, read back by the control section
vcs ncs 0 {cspread}
vhold hold_n 0 pwl(0 {vdd} 3n {vdd} 3.02n 0 430n 0 430.02n {vdd})

* leakage copies: vcp held by a source, at the same level or moved to the opposite end in standby
vp_los vcp_los 0 pwl(0 {0.43*vdd} 4n {0.43*vdd} 5n {0.43*vdd})
x_los vcp_los vcap_los hold_n vdd 0 loopcap
vp_loo vcp_loo 0 pwl(0 {0.43*vdd} 4n {0.43*vdd} 5n {0.78*vdd})
x_loo vcp_loo vcap_loo hold_n vdd 0 loopcap
vp_mids vcp_mids 0 pwl(0 {0.6*vdd} 4n {0.6*vdd} 5n {0.6*vdd})
x_mids vcp_mids vcap_mids hold_n vdd 0 loopcap
vp_mido vcp_mido 0 pwl(0 {0.6*vdd} 4n {0.6*vdd} 5n {0.43*vdd})
x_mido vcp_mido vcap_mido hold_n vdd 0 loopcap
vp_his vcp_his 0 pwl(0 {0.78*vdd} 4n {0.78*vdd} 5n {0.78*vdd})
x_his vcp_his vcap_his hold_n vdd 0 loopcap
vp_hio vcp_hio 0 pwl(0 {0.78*vdd} 4n {0.78*vdd} 5n {0.43*vdd})
x_hio vcp_hio vcap_hio hold_n vdd 0 loopcap

* wake-step and on-resistance copies: vcp driven through an ideal switch while awake, then floating on 5 fF
.model swi sw vt={0.5*vdd} vh=0.01 ron=1 roff=1e13
vp_low src_low 0 {0.43*vdd}
s_low src_low vcp_low hold_n 0 swi
cp_low vcp_low 0 {5f*cspread}
ir_low 0 vcap_low pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
x_low vcp_low vcap_low hold_n vdd 0 loopcap
vp_midw src_midw 0 {0.6*vdd}
s_midw src_midw vcp_midw hold_n 0 swi
cp_midw vcp_midw 0 {5f*cspread}
ir_midw 0 vcap_midw pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
x_midw vcp_midw vcap_midw hold_n vdd 0 loopcap
vp_hiw src_hiw 0 {0.78*vdd}
s_hiw src_hiw vcp_hiw hold_n 0 swi
cp_hiw vcp_hiw 0 {5f*cspread}
ir_hiw 0 vcap_hiw pwl(0 0 1n 0 1.02n 10u 1.8n 10u 1.82n 0)
x_hiw vcp_hiw vcap_hiw hold_n vdd 0 loopcap

.tran 1p 433n 0 20p

.control
run
meas tran cs find v(ncs) at=0.5n
meas tran vd find v(vdd) at=0.5n
meas tran isb avg i(vsup) from=100n to=400n
let cf = 160e-15*cs
let tw = 400e-9
meas tran va_los find v(vcap_los) at=20n
meas tran vb_los find v(vcap_los) at=420n
meas tran va_loo find v(vcap_loo) at=20n
meas tran vb_loo find v(vcap_loo) at=420n
meas tran va_mids find v(vcap_mids) at=20n
meas tran vb_mids find v(vcap_mids) at=420n
meas tran va_mido find v(vcap_mido) at=20n
meas tran vb_mido find v(vcap_mido) at=420n
meas tran va_his find v(vcap_his) at=20n
meas tran vb_his find v(vcap_his) at=420n
meas tran va_hio find v(vcap_hio) at=20n
meas tran vb_hio find v(vcap_hio) at=420n
let d_low = v(vcap_low) - v(vcp_low)
meas tran r0_low find d_low at=0.95n
meas tran r1_low find d_low at=1.75n
meas tran h0_low find v(vcap_low) at=2.9n
meas tran h1_low find v(vcap_low) at=4n
meas tran w0_low find v(vcap_low) at=429.5n
meas tran w1_low find v(vcap_low) at=432n
let d_midw = v(vcap_midw) - v(vcp_midw)
meas tran r0_midw find d_midw at=0.95n
meas tran r1_midw find d_midw at=1.75n
meas tran h0_midw find v(vcap_midw) at=2.9n
meas tran h1_midw find v(vcap_midw) at=4n
meas tran w0_midw find v(vcap_midw) at=429.5n
meas tran w1_midw find v(vcap_midw) at=432n
let d_hiw = v(vcap_hiw) - v(vcp_hiw)
meas tran r0_hiw find d_hiw at=0.95n
meas tran r1_hiw find d_hiw at=1.75n
meas tran h0_hiw find v(vcap_hiw) at=2.9n
meas tran h1_hiw find v(vcap_hiw) at=4n
meas tran w0_hiw find v(vcap_hiw) at=429.5n
meas tran w1_hiw find v(vcap_hiw) at=432n
* every measure must have run: a missing one leaves its vector undefined and the figures unprinted
if (vb_his > 0) & (w1_hiw > 0) & (r1_hiw > -1) & (va_los > 0)
  let ls = cf*(vb_los - va_los)/tw
  let lo = cf*(vb_loo - va_loo)/tw
  if abs(ls) > abs(lo)
    let leak_lo_na = 1e9*ls
  else
    let leak_lo_na = 1e9*lo
  end
  let edge_lo_mv = 1e3*(w1_low - w0_low)
  let hold_lo_mv = 1e3*(h1_low - h0_low)
  let wake_lo_mv = edge_lo_mv + hold_lo_mv
  let ron_lo_kohm = (r1_low - r0_low)/10e-6/1e3
  let ls = cf*(vb_mids - va_mids)/tw
  let lo = cf*(vb_mido - va_mido)/tw
  if abs(ls) > abs(lo)
    let leak_mid_na = 1e9*ls
  else
    let leak_mid_na = 1e9*lo
  end
  let edge_mid_mv = 1e3*(w1_midw - w0_midw)
  let hold_mid_mv = 1e3*(h1_midw - h0_midw)
  let wake_mid_mv = edge_mid_mv + hold_mid_mv
  let ron_mid_kohm = (r1_midw - r0_midw)/10e-6/1e3
  let ls = cf*(vb_his - va_his)/tw
  let lo = cf*(vb_hio - va_hio)/tw
  if abs(ls) > abs(lo)
    let leak_hi_na = 1e9*ls
  else
    let leak_hi_na = 1e9*lo
  end
  let edge_hi_mv = 1e3*(w1_hiw - w0_hiw)
  let hold_hi_mv = 1e3*(h1_hiw - h0_hiw)
  let wake_hi_mv = edge_hi_mv + hold_hi_mv
  let ron_hi_kohm = (r1_hiw - r0_hiw)/10e-6/1e3
  let leak_na = max(abs(leak_lo_na), max(abs(leak_mid_na), abs(leak_hi_na)))
  let droop_mv_10us = 1e3*leak_na*1e-9*10e-6/cf
  let wake_step_mv = max(abs(wake_lo_mv), max(abs(wake_mid_mv), abs(wake_hi_mv)))
  let hold_step_mv = max(abs(hold_lo_mv), max(abs(hold_mid_mv), abs(hold_hi_mv)))
  let edge_step_mv = max(abs(edge_lo_mv), max(abs(edge_mid_mv), abs(edge_hi_mv)))
  let ron_kohm = max(ron_lo_kohm, max(ron_mid_kohm, ron_hi_kohm))
  let standby_uw = -1e6*isb*vd/9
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
  echo "edge_lo_mv = $&edge_lo_mv"
  echo "edge_mid_mv = $&edge_mid_mv"
  echo "edge_hi_mv = $&edge_hi_mv"
  echo "hold_step_mv = $&hold_step_mv"
  echo "hold_lo_mv = $&hold_lo_mv"
  echo "hold_mid_mv = $&hold_mid_mv"
  echo "hold_hi_mv = $&hold_hi_mv"
  echo "ron_kohm = $&ron_kohm"
  echo "ron_lo_kohm = $&ron_lo_kohm"
  echo "ron_mid_kohm = $&ron_mid_kohm"
  echo "ron_hi_kohm = $&ron_hi_kohm"
  echo "standby_uw = $&standby_uw"
else
  echo "hold bench: a measure found nothing"
end
.endc
.end
