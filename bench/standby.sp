Haktap standby bench: the core asleep at 4.8 GHz input, supply power and its parts
.include $ROOT/circuit/haktap_core.sp
* 4.8 GHz, the top lane rate, is the worst case: div2's clock phases and parity divider switch on
* every ckin edge while asleep, so their power grows with the rate
.param fck=4.8e9 tck={1/fck} tr=15p
* vcap as the logic leaves it: the lock point at tt, 4.8 GHz (loop run, band 1)
.param vch=0.3376
* ckin held low for tc: the slow nodes settle while only div2, which ckin alone reaches, waits; then
* 4 periods of entry and two windows of 8, whole parity periods (a microsecond clocked costs two hours)
.param tc=10n nent=4 nwin=8
.option method=trap
* supplies ramp from 0 V (the operating point of the whole asleep core does not converge)
vdd vdd 0 pwl(0 0 100p {vdd})
* codes as the logic leaves them: band 1, vcrst low, pfd_en low, awake low
vb0 b0 0 pwl(0 0 100p {vdd})
vb1 b1 0 0
vb2 b2 0 0
vrst vcrst 0 0
ven pfd_en 0 0
vaw awake 0 0
* lanes' clock: 15 ps edges through 300 Ohm
vck ckd 0 pulse(0 {vdd} {tc} {tr} {tr} {0.5*tck - tr} {tck})
rck ckd ckin 300
xc ckin b0 b1 b2 vcrst pfd_en awake p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ early late vc_lo vc_hi clamp_lo clamp_hi clk_logic vdd 0 haktap_core
* vcap held; div2's mirror latches never balanced; the ladder where standby leaves it, at the
* supply (its enable off): from 0 V it took 50 ns at 5 uA, 5 ns at 50 uA (the note on its settling)
.ic v(xc.vcap)={vch} v(xc.xdiv2.sb)=0.05 v(xc.xdiv2.psb)=0.05
.ic v(xc.xcp.vtop)={vdd} v(xc.th_hi)={vdd} v(xc.th_lo)={vdd} v(xc.xcp.vflr)={vdd} v(xc.xcp.lb)={vdd}
.csparam tck={tck} tc={tc} nent={nent} nwin={nwin}

.control
save v(vdd) i(vdd) v(ckd) v(ckin) v(xc.vcp) v(xc.vcap) v(xc.th_lo) v(xc.th_hi) v(xc.bp) v(xc.bn)
save @r.xc.xvm.xb.rb[i] @r.xc.xvm.xlo.rlp[i] @r.xc.xvm.xlo.rln[i] @r.xc.xvm.xhi.rlp[i] @r.xc.xvm.xhi.rln[i]
let tp = tck
let t0 = tc
let ken = nent
let kw = nwin
let tend = t0 + (ken + 2*kw)*tp
* steps of at most 5 ps: the windows' power within 0.3 % of 1 ps steps; 10 ps aborts after power-up
tran 1p $&tend 0 5p uic
let npt = length(time)
let tlast = vecmax(time)
if (npt lt 1000) or (abs(tlast - tend) gt 1e-12)
  echo "standby: the transient did not complete, no figures"
  quit
end
let nm1 = npt - 1
let nm2 = npt - 2
let tt = time
let ta = tt[0,$&nm2]
let dtw = tt[1,$&nm1] - ta
* supply power, the charge into the ckin pin, vcmon's bias (reference, both preamps)
let ps = -i(vdd)*v(vdd)
let iin = (v(ckd) - v(ckin))/300
let ivm = @r.xc.xvm.xb.rb[i] + @r.xc.xvm.xlo.rlp[i] + @r.xc.xvm.xlo.rln[i] + @r.xc.xvm.xhi.rlp[i] + @r.xc.xvm.xhi.rln[i]
let pvm = ivm*v(vdd)
* energy of each step (trapezoids)
let es = (ps[0,$&nm2] + ps[1,$&nm1])*dtw/2
let qin = (iin[0,$&nm2] + iin[1,$&nm1])*dtw/2
* first half of each ckin period: its rise, 15 ps, and the high level
let ph = (ta - t0)/tp
let rise = (ph - floor(ph)) lt 0.5
let evm = (pvm[0,$&nm2] + pvm[1,$&nm1])*dtw/2
* power_uw is the supply's average over W2; W1 just before it and the slow nodes show it settled;
* the held window (the nwin periods before the clock starts) gives static_uw and so clock_uw
let wh = (ta ge (t0 - kw*tp)) and (ta lt t0)
let w1 = (ta ge (t0 + ken*tp)) and (ta lt (t0 + (ken + kw)*tp))
let w2 = (ta ge (t0 + (ken + kw)*tp)) and (ta lt tend)
let dh = mean(dtw*wh)*nm1
let d1 = mean(dtw*w1)*nm1
let d2 = mean(dtw*w2)*nm1
if (dh lt 0.99*kw*tp) or (d1 lt 0.99*kw*tp) or (d2 lt 0.99*kw*tp)
  echo "standby: a window is not covered, no figures"
  quit
end
let static_uw = mean(es*wh)*nm1/dh*1e6
let power_w1_uw = mean(es*w1)*nm1/d1*1e6
let power_uw = mean(es*w2)*nm1/d2*1e6
let clock_uw = power_uw - static_uw
* the input pin as a CMOS driver pays for it: the charge of each rise drawn from its supply
let pin_uw = mean(qin*w2*rise)*nm1/d2*v(vdd)[$&nm1]*1e6
let vcmon_uw = mean(evm*w2)*nm1/d2*1e6
* the rest held: leakage and loopcap's follower
let leak_uw = static_uw - mean(evm*wh)*nm1/dh*1e6
* slow nodes at the ends of the held window, W1 and W2 (sample indices)
let kh = floor(mean(ta lt t0)*nm1 + 0.5)
let k1 = floor(mean(ta lt (t0 + (ken + kw)*tp))*nm1 + 0.5)
let k2 = nm1
let vcp_v = v(xc.vcp)[$&k2]
let vcap_v = v(xc.vcap)[$&k2]
let th_lo_v = v(xc.th_lo)[$&k2]
let th_hi_v = v(xc.th_hi)[$&k2]
let bp_v = v(xc.bp)[$&k2]
let bn_v = v(xc.bn)[$&k2]
let dvcp_mv = (v(xc.vcp)[$&k2] - v(xc.vcp)[$&k1])*1e3
let dvcap_mv = (v(xc.vcap)[$&k2] - v(xc.vcap)[$&k1])*1e3
let dth_lo_mv = (v(xc.th_lo)[$&k2] - v(xc.th_lo)[$&kh])*1e3
echo "power_w1_uw = $&power_w1_uw"
echo "power_uw = $&power_uw"
echo "static_uw = $&static_uw"
echo "clock_uw = $&clock_uw"
echo "pin_uw = $&pin_uw"
echo "vcmon_uw = $&vcmon_uw"
echo "leak_uw = $&leak_uw"
echo "vcp_v = $&vcp_v"
echo "vcap_v = $&vcap_v"
echo "th_lo_v = $&th_lo_v"
echo "th_hi_v = $&th_hi_v"
echo "bp_v = $&bp_v"
echo "bn_v = $&bn_v"
echo "dvcp_mv = $&dvcp_mv"
echo "dvcap_mv = $&dvcap_mv"
echo "dth_lo_mv = $&dth_lo_mv"
.endc
.end
