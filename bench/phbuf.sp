phbuf bench: one phase buffer on a line tap at 2 GHz, band and Vc where the line makes T/16 a cell
.include $ROOT/circuit/haktap_core.sp
.option method=trap itl1=1000 srcsteps=50
.param vc=0.36 bb0=0 bb1=0 bb2=0 T=500p tr=15p
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
vz z 0 0
* vcp held at the level under test (a DC level: the loop's vcp at lock)
vvc vcp 0 {vc}
xcp z vdd z vdd vdd z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
* the line's input: a complementary 2 GHz pair of 15 ps edges through 300 Ohm (div2's q, qb stand-in)
vck ckd 0 pulse(0 {vdd} 0.1n {tr} {tr} {T/2-tr} {T})
vckb ckbd 0 pulse({vdd} 0 0.1n {tr} {tr} {T/2-tr} {T})
Rck ckd ck 300
Rckb ckbd ckb 300
* WS1, WS2, L0, L1, L2 and L3 (the next stage of tap 2); every tap also carries a phbuf into its lane
xws1 ck ckb w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd 0 dcell
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd 0 dcell
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd 0 dcell
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell
Ct3p t3p 0 {2.0e-15*cspread}                   $ a next cell and a phbuf, as DL's outputs in the core
Ct3n t3n 0 {2.0e-15*cspread}
xb0p t0p o0p vdd 0 phbuf
xb0n t0n o0n vdd 0 phbuf
xb1n t1n o1n vdd 0 phbuf
xb2p t2p o2p vdd 0 phbuf
xb2n t2n o2n vdd 0 phbuf
Co0p o0p 0 {cphase}
Co0n o0n 0 {cphase}
Co1n o1n 0 {cphase}
Co2p o2p 0 {cphase}
Co2n o2n 0 {cphase}
* device under test on tap 1 (its own supply, for power), behind an ammeter that reads its input charge
vmi t1p in 0
xdut in out vdut 0 phbuf
Cph_out out 0 {cphase}
Cpin_out out 0 1.43e-15                         $ p0's pins, the heaviest lane (haktap_core)
* wire load (tap 1's split either side of the ammeter)
Cw_ck ck 0 {cwire*cspread}
Cw_ckb ckb 0 {cwire*cspread}
Cw_w1p w1p 0 {cwire*cspread}
Cw_w1n w1n 0 {cwire*cspread}
Cw_w2p w2p 0 {cwire*cspread}
Cw_w2n w2n 0 {cwire*cspread}
Cw_t0p t0p 0 {cwire*cspread}
Cw_t0n t0n 0 {cwire*cspread}
Cw_t1p t1p 0 {0.5*cwire*cspread}
Cw_in in 0 {0.5*cwire*cspread}
Cw_t1n t1n 0 {cwire*cspread}
Cw_t2p t2p 0 {cwire*cspread}
Cw_t2n t2n 0 {cwire*cspread}
Cw_t3p t3p 0 {cwire*cspread}
Cw_t3n t3n 0 {cwire*cspread}
Cw_o0p o0p 0 {cwire*cspread}
Cw_o0n o0n 0 {cwire*cspread}
Cw_o1n o1n 0 {cwire*cspread}
Cw_o2p o2p 0 {cwire*cspread}
Cw_o2n o2n 0 {cwire*cspread}
Cw_out out 0 {cwire*cspread}
Cw_bp bp 0 {cwire*cspread}
Cw_bn bn 0 {cwire*cspread}
Cw_th_lo th_lo 0 {cwire*cspread}
Cw_th_hi th_hi 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}

.control
set bad = 0
op
let vd = v(vdd)
let vh = 0.5*vd
let v2 = 0.2*vd
let v8 = 0.8*vd
let vlo = v(th_lo)
let vtp = v(xcp.vtop)
set vd = "$&vd"
set vh = "$&vh"
set v2 = "$&v2"
set v8 = "$&v8"
set vlo = "$&vlo"
set vtp = "$&vtp"
* the band as the logic's search takes it: the lightest whose cells make T/16 a cell (31.25 ps) at the
* vc_lo threshold; a cell's delay is half of t0p's rise to t2p's, period 5
set band = -1
foreach b 0 1 2 3 4 5 6 7
  let x0 = $b - 2*floor($b/2)
  let x1 = floor($b/2) - 2*floor($b/4)
  let x2 = floor($b/4)
  alterparam bb0 = $&x0
  alterparam bb1 = $&x1
  alterparam bb2 = $&x2
  alterparam vc = $vlo
  reset
  tran 2p 2.9n
  let dl = -1
  meas tran dl trig v(t0p) val=$vh rise=1 td=2.1n targ v(t2p) val=$vh rise=1 td=2.1n
  if dl le 0
    echo "phbuf bench: band $b at vc_lo: no tap edge"
    set bad = 1
    break
  end
  let dc = 1e12*dl/2
  echo "search band=$b vc=$vlo cell_ps=$&dc"
  if dc ge 31.25
    set band = $b
    break
  end
end
if $band = -1
  echo "phbuf bench: no band reaches T/16 at vc_lo"
  set bad = 1
end
* the lock level in that band: bisection of Vc over [vc_lo, vc_top], 6 halvings
set lo = $vlo
set hi = $vtp
if $bad = 0
  repeat 6
    let mid = 0.5*($lo + $hi)
    set mid = "$&mid"
    alterparam vc = $mid
    reset
    tran 2p 2.9n
    let dl = -1
    meas tran dl trig v(t0p) val=$vh rise=1 td=2.1n targ v(t2p) val=$vh rise=1 td=2.1n
    if dl le 0
      set bad = 1
      break
    end
    if 1e12*dl/2 ge 31.25
      set lo = $mid
    else
      set hi = $mid
    end
  end
end
let vlk = 0.5*($lo + $hi)
set vlk = "$&vlk"
* the buffer at the lock level, then at the band's vc_lo (its slowest edge there)
set skmax = 0
set first = 1
foreach v $vlk $vlo
  if $bad = 1
    break
  end
  alterparam vc = $v
  reset
  tran 0.5p 3.4n
  let ok = 1
  let trise = -1
  let tfall = -1
  let irise = -1
  let ifall = -1
  let dr = -1
  let df = -1
  let dl = -1
* period 6: tap 1 rises near 2.6 + 0.15 ns and falls near 2.85 + 0.15 ns
  meas tran trise trig v(out) val=$v2 rise=1 td=2.6n targ v(out) val=$v8 rise=1 td=2.6n
  meas tran tfall trig v(out) val=$v8 fall=1 td=2.85n targ v(out) val=$v2 fall=1 td=2.85n
  meas tran irise trig v(t1p) val=$v2 rise=1 td=2.6n targ v(t1p) val=$v8 rise=1 td=2.6n
  meas tran ifall trig v(t1p) val=$v8 fall=1 td=2.85n targ v(t1p) val=$v2 fall=1 td=2.85n
  meas tran dr trig v(t1p) val=$vh rise=1 td=2.6n targ v(out) val=$vh rise=1 td=2.6n
  meas tran df trig v(t1p) val=$vh fall=1 td=2.85n targ v(out) val=$vh fall=1 td=2.85n
  meas tran dl trig v(t0p) val=$vh rise=1 td=2.6n targ v(t2p) val=$vh rise=1 td=2.6n
  meas tran tup when v(t1p)=$vh rise=1 td=2.6n
  meas tran tdn when v(t1p)=$vh fall=1 td=2.85n
  if (trise le 0) | (tfall le 0) | (irise le 0) | (ifall le 0) | (dr le 0) | (df le 0) | (dl le 0)
    echo "phbuf bench: vc $v: a measure found nothing"
    set bad = 1
    break
  end
* input charge over each edge of tap 1, from 40 ps before its 50 % crossing to 60 ps after
  let qin = integ(i(vmi))
  let a0 = tup - 40e-12
  let a1 = tup + 60e-12
  let b0 = tdn - 40e-12
  let b1 = tdn + 60e-12
  meas tran qa find qin at=$&a0
  meas tran qb find qin at=$&a1
  meas tran qc find qin at=$&b0
  meas tran qd find qin at=$&b1
  let cin = 1e15*max(abs(qb - qa), abs(qd - qc))/$vd
  let sk = 1e12*(dr - df)
  let w = max(abs(sk), $skmax)
  set skmax = "$&w"
  let ed = 1e12*max(trise, tfall)
  let ie = 1e12*max(irise, ifall)
  let cell = 1e12*dl/2
  if $first = 1
    meas tran iavg avg i(vdut) from=1.6n to=3.1n
    let power_uw = -1e6*iavg*$vd
    let delay_ps = 1e12*dr
    echo "band = $band"
    echo "vc_lock_v = $vlk"
    echo "cell_ps = $&cell"
    echo "in_edge_ps = $&ie"
    echo "edge_ps = $&ed"
    echo "cin_ff = $&cin"
    echo "power_uw = $&power_uw"
    echo "skew_ps = $&sk"
    echo "delay_ps = $&delay_ps"
    set first = 0
  else
    echo "in_edge_vclo_ps = $&ie"
    echo "edge_vclo_ps = $&ed"
    echo "cin_vclo_ff = $&cin"
    echo "skew_vclo_ps = $&sk"
    echo "skew_max_ps = $skmax"
  end
end
if $bad = 1
  echo "phbuf bench: no figures"
end
.endc
.end
