Haktap pump bench: currents, overlap charge, clamps and bias pole of cpbias
.include $ROOT/circuit/haktap_core.sp
.param vcs=0.36 vst=0 hold=1 cur=0 det=0 upf=0 dnf=0 ena=1 bb0=0 bb1=0 bb2=0
vdd vdd 0 {vdd}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
ven en 0 {ena*vdd}
vz z 0 0
* vcp held by vho through S1 (opened at 1 ns when hold = 0: vcp then rests on the loop capacitor)
vho vho 0 pwl(0 {vcs} 2n {vcs} 2.002n {vcs+vst})
S1 vho vcp ctl 0 swh
vctl ctl 0 pwl(0 1 1n 1 1.001n {hold})
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
Cl vcp 0 {160e-15*cspread}
* single pulses, 6 ps edges: up 20 ps at 1 ns, dn 20 ps at 1.5 ns, up 60 ps at 2 ns, dn 60 ps at 2.5 ns
viu iu 0 pwl(0 0 1n 0 {1n+6p} {cur*vdd} {1n+20p} {cur*vdd} {1n+26p} 0
+ 2n 0 {2n+6p} {cur*vdd} {2n+60p} {cur*vdd} {2n+66p} 0)
vid id 0 pwl(0 0 1.5n 0 {1.5n+6p} {cur*vdd} {1.5n+20p} {cur*vdd} {1.5n+26p} 0
+ 2.5n 0 {2.5n+6p} {cur*vdd} {2.5n+60p} {cur*vdd} {2.5n+66p} 0)
* forced into a clamp: up or dn held on from 1.2 ns
vfu fu 0 pwl(0 0 1.2n 0 1.206n {upf*vdd})
vfd fd 0 pwl(0 0 1.2n 0 1.206n {dnf*vdd})
* up and dn together, as the detector's reset pulse at lock, every 417 ps: fourteen cycles of 14 ps
* from 3.2 ns, then ten of 22 ps (the pulse's span over the corners, detector bench), 6 ps edges
vo1 o1 0 pulse(0 {det*vdd} {3.2n-7p-3p} 6p 6p 8p 417p 14)
vo2 o2 0 pulse(0 {det*vdd} {3.2n+14*417p-11p-3p} 6p 6p 16p 417p 10)
Bup up 0 v=v(o1)+v(o2)+v(iu)+v(fu)
Bupb upb 0 v={vdd}-v(o1)-v(o2)-v(iu)-v(fu)
Bdn dn 0 v=v(o1)+v(o2)+v(id)+v(fd)
Bdnb dnb 0 v={vdd}-v(o1)-v(o2)-v(id)-v(fd)
xb up upb dn dnb en z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
* wire load
Cw_vcp vcp 0 {cwire*cspread}
Cw_bp bp 0 {cwire*cspread}
Cw_bn bn 0 {cwire*cspread}
Cw_th_lo th_lo 0 {cwire*cspread}
Cw_th_hi th_hi 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}
* the cells' bias load: 13 cells x 3 legs of 3 fins on bn (60 nm) and on bp (40 nm)
Nlbn bnl bn 0 0 nmos_slvt l=60n nfin=117
vbnl vdd bnl 0
Nlbp bpl bp vdd vdd pmos_slvt l=40n nfin=117
vbpl bpl 0 0
.option method=trap itl1=1000 srcsteps=50
.control
op
let vtop = v(xb.vtop)
let vflr = v(xb.vflr)
let thl = v(th_lo)
let thh = v(th_hi)
echo "vc_top_v = $&vtop"
echo "vc_floor_v = $&vflr"
echo "th_lo_v = $&thl"
echo "th_hi_v = $&thh"
set vtop = "$&vtop"
set vflr = "$&vflr"
set thl = "$&thl"
set thh = "$&thh"
* current drawn from vcp at the guard levels, pump idle
alterparam vcs = $thl
reset
op
let g1 = abs(i(vho))*1e9
set g1 = "$&g1"
alterparam vcs = $thh
reset
op
let g2 = abs(i(vho))*1e9
let g = max(g2, $g1)
echo "i_vcp_guard_na = $&g"
* standby: bias off, vcp held 30 mV below the floor
let v = $vflr - 0.03
set v = "$&v"
alterparam vcs = $v
alterparam ena = 0
reset
op
let g = abs(i(vho))*1e9
echo "i_vcp_standby_na = $&g"
alterparam ena = 1
set worst = 0
set worstsym = 0
set worstq = 0
set worstoff = 0
set worstq20 = 0
set spike = 0
set wrmin = 1
set wrmax = 0
foreach band 0 7
  alterparam bb0 = 0
  alterparam bb1 = 0
  alterparam bb2 = 0
  if $band = 7
    alterparam bb0 = 1
    alterparam bb1 = 1
    alterparam bb2 = 1
  end
  set imin = 1
  set imax = 0
* the range's ends, 5 mV inside (clear of the clamp comparators' trip points), and its middle
  foreach k 0 1 2
    let vc = $vflr + 0.005 + ($vtop - $vflr - 0.01)*$k/2
    set vc = "$&vc"
    alterparam vcs = $vc
    alterparam cur = 1
    alterparam det = 1
    reset
    tran 1p 13.2n
    meas tran vp find v(xb.vbnp) at=0.99n
    meas tran vn find v(xb.vbnn) at=0.99n
    meas tran q0 integ i(vho) from=0.8n to=0.95n
    meas tran qu1 integ i(vho) from=0.95n to=1.45n
    meas tran qd1 integ i(vho) from=1.45n to=1.95n
    meas tran qu2 integ i(vho) from=1.95n to=2.45n
    meas tran qd2 integ i(vho) from=2.45n to=2.95n
    let au1 = qu1 - q0/0.3
    let au2 = qu2 - q0/0.3
    let ad1 = -(qd1 - q0/0.3)
    let ad2 = -(qd2 - q0/0.3)
    let iup = (au2 - au1)/40e-12
    let idn = (ad2 - ad1)/40e-12
    let q20 = 100*abs(au1 - ad1)/(0.5*(au1 + ad1))
* overlap: net charge per cycle on the last two cycles of each train, and on the first cycle
    let ta = 3.2n + 11.5*417p
    let tb = ta + 2*417p
    meas tran qa integ i(vho) from=$&ta to=$&tb
    meas tran bnpp pp v(bn) from=$&ta to=$&tb
    meas tran bppp pp v(bp) from=$&ta to=$&tb
    let ta = 3.2n + 21.5*417p
    let tb = ta + 2*417p
    meas tran qb integ i(vho) from=$&ta to=$&tb
    let ta = 3.2n - 0.5*417p
    let tb = ta + 417p
    meas tran qo1 integ i(vho) from=$&ta to=$&tb
    let qa = 1e18*qa/2
    let qb = 1e18*qb/2
    let qo = qa
    if abs(qb) gt abs(qa)
      let qo = qb
    end
    let qov = qo
    let qov1 = 1e18*qo1
    let off = 1e-6*qov/(0.5*(iup + idn))
    let mis = 100*abs(iup - idn)/(0.5*(iup + idn))
    let vpm = 1000*(vp - $vc)
    let vnm = 1000*($vc - vn)
    let sym = abs(vpm - vnm)
    let iupu = iup*1e6
    let idnu = idn*1e6
    echo "point band=$band vc=$vc iup_ua=$&iupu idn_ua=$&idnu mismatch_pct=$&mis q20_mismatch_pct=$&q20 rail_up_mv=$&vpm rail_dn_mv=$&vnm q_ovl_14_ac=$&qa q_ovl_22_ac=$&qb q_ovl_first_ac=$&qov1 lock_offset_ps=$&off"
    let sp = 1000*max(bnpp, bppp)
    let w = max(sp, $spike)
    set spike = "$&w"
    let w = max(mis, $worst)
    set worst = "$&w"
    let w = max(q20, $worstq20)
    set worstq20 = "$&w"
    let w = max(sym, $worstsym)
    set worstsym = "$&w"
    let w = max(abs(qov), $worstq)
    set worstq = "$&w"
    let w = max(abs(off), $worstoff)
    set worstoff = "$&w"
    let w = min(iupu, idnu)
    let w = min(w, $imin*1e6)/1e6
    set imin = "$&w"
    let w = max(iupu, idnu)
    let w = max(w, $imax*1e6)/1e6
    set imax = "$&w"
  end
  let a = $imin*1e6
  let b = $imax*1e6
  echo "i_pump_b{$band}_min_ua = $&a"
  echo "i_pump_b{$band}_max_ua = $&b"
end
echo "pump_mismatch_pct = $worst"
echo "q20_mismatch_pct = $worstq20"
echo "rail_asym_mv = $worstsym"
echo "q_ovl_max_ac = $worstq"
echo "lock_offset_ps = $worstoff"
echo "bias_spike_mv = $spike"
* clamps: from mid-range, vcp left on the loop capacitor, dn (then up) forced on at full current
alterparam cur = 0
alterparam det = 0
alterparam bb0 = 0
alterparam bb1 = 0
alterparam bb2 = 0
let vc = 0.5*($vflr + $vtop)
set vc = "$&vc"
alterparam vcs = $vc
alterparam hold = 0
alterparam dnf = 1
reset
tran 1p 5n
meas tran vend find v(vcp) at=4.95n
meas tran vmin min v(vcp) from=1.2n to=4.95n
meas tran fl find v(cl_lo) at=4.95n
let e = 1000*($vflr - vmin)
let e2 = 1000*($vflr - vend)
let f = 0
if fl gt 0.3
  let f = 1
end
echo "clamp_lo_err_mv = $&e"
echo "clamp_lo_end_mv = $&e2"
echo "cl_lo_seen = $&f"
alterparam dnf = 0
alterparam upf = 1
reset
tran 1p 5n
meas tran vend find v(vcp) at=4.95n
meas tran vmax max v(vcp) from=1.2n to=4.95n
meas tran fh find v(cl_hi) at=4.95n
let e = 1000*(vmax - $vtop)
let e2 = 1000*(vend - $vtop)
let f = 0
if fh gt 0.3
  let f = 1
end
echo "clamp_hi_err_mv = $&e"
echo "clamp_hi_end_mv = $&e2"
echo "cl_hi_seen = $&f"
* bias pole: vcp stepped by +10 mV at mid-range, bn timed to 63 %
alterparam upf = 0
alterparam hold = 1
alterparam vst = 0.01
reset
tran 1p 3.5n
meas tran bn0 find v(bn) at=1.99n
meas tran bn1 find v(bn) at=3.49n
let th = bn0 + 0.632*(bn1-bn0)
meas tran t63 when v(bn)=th cross=1 from=2n
let tau = (t63 - 2.001e-9)*1e9
echo "bias_tau_ns = $&tau"
.endc
.end
