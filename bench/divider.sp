Haktap divider bench
* run 0: div2 at 4.8 GHz (duty, power, hold) and 3.2 GHz (duty), 1 ps steps;
* run 1: div2's sweep, 2 ps steps; run 2: div16 (.if on run, re-read at each reset)
.param run=0
.param tr=15p
* each clock: segments of fixed frequency and cycle count, back to back
.param f1=4.8e9 n1=17 f2=3.2e9 n2=6
.param t2={n1/f1} tend0={t2 + n2/f2}
* en low from 7.37 to 10.78 cycles: not aligned to ck
.param ten0={7.37/f1} ten1={10.78/f1}
* the sweep: 10 cycles at 5 GHz from power-up, then 6 a step
.param f3=5e9 n3=10 f4=6e9 f5=7e9 f6=8e9 f7=10e9 f8=12e9 ns=6
.param t4={n3/f3} t5={t4 + ns/f4} t6={t5 + ns/f5} t7={t6 + ns/f6} t8={t7 + ns/f7} tend1={t8 + ns/f8}
* div16: 34 cycles a step
.param g1=3e9 g2=5e9 g3=8e9 m16=34
.param u2={m16/g1} u3={u2 + m16/g2} tend2={u3 + m16/g3}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7} f8={f8}
.csparam n1={n1} n2={n2} n3={n3} ns={ns} ten0={ten0} ten1={ten1}
.csparam g1={g1} g2={g2} g3={g3} m16={m16} tend0={tend0} tend1={tend1} tend2={tend2}

* kit BUFx2 as its six devices, its input net's extracted 0.15 fF lumped
* (the extracted network cost 40 % of the run time)
.subckt bufx2 a y vdd vss
cin a vss 0.15f
Nb0n ab a vss vss nmos_rvt l=20n nfin=2
Nb0p ab a vdd vdd pmos_rvt l=20n nfin=2
Nb1n y ab vss vss nmos_rvt l=20n nfin=6
Nb1p y ab vdd vdd pmos_rvt l=20n nfin=6
.ends bufx2

* supplies ramp from 0 V: the operating point always converges
vdd vdd 0 pwl(0 0 100p {vdd})
.if (run < 2)
* --- div2 on its own supply ---
vd2 vd2 0 pwl(0 0 100p {vdd})
* ckin: one pulse source a segment in series, 15 ps edges, through 300 Ohm
.if (run == 0)
vc1 ca1 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/f1 - tr} {1/f1} {n1})
vc2 ca8 ca1 pulse(0 {vdd} {t2} {tr} {tr} {0.5/f2 - tr} {1/f2} {n2})
ven en 0 pwl(0 {vdd} {ten0} {vdd} {ten0+20p} 0 {ten1} 0 {ten1+20p} {vdd})
.else
vc3 ca3 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/f3 - tr} {1/f3} {n3})
vc4 ca4 ca3 pulse(0 {vdd} {t4} {tr} {tr} {0.5/f4 - tr} {1/f4} {ns})
vc5 ca5 ca4 pulse(0 {vdd} {t5} {tr} {tr} {0.5/f5 - tr} {1/f5} {ns})
vc6 ca6 ca5 pulse(0 {vdd} {t6} {tr} {tr} {0.5/f6 - tr} {1/f6} {ns})
vc7 ca7 ca6 pulse(0 {vdd} {t7} {tr} {tr} {0.5/f7 - tr} {1/f7} {ns})
vc8 ca8 ca7 pulse(0 {vdd} {t8} {tr} {tr} {0.5/f8 - tr} {1/f8} {ns})
ven en 0 {vdd}
.endif
rck ca8 ck 300
cck ck 0 {cwire*cspread}
xd2 ck en q qb vd2 0 div2
* loads: first delay cell, wire, div16's buffer and its twin
cq q 0 {(1.5e-15 + cwire)*cspread}
cqb qb 0 {(1.5e-15 + cwire)*cspread}
xbq q bq vdd 0 bufx2
xbb qb bqb vdd 0 bufx2
cbq bq 0 {(1e-15 + cwire)*cspread}
cbqb bqb 0 {(1e-15 + cwire)*cspread}
* breaks the mirror latches' symmetry at 0 V
.ic v(xd2.sb)=0.05 v(xd2.psb)=0.05
.else
* --- div16 alone, clocked through the buffer that feeds it ---
vg1 cb1 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/g1 - tr} {1/g1} {m16})
vg2 cb2 cb1 pulse(0 {vdd} {u2} {tr} {tr} {0.5/g2 - tr} {1/g2} {m16})
vg3 cb3 cb2 pulse(0 {vdd} {u3} {tr} {tr} {0.5/g3 - tr} {1/g3} {m16})
xb16 cb3 ck16 vdd 0 bufx2
cck16 ck16 0 {cwire*cspread}
xd16 ck16 q16 vdd 0 div16
* clk_logic: clock pins and wire
cq16 q16 0 {(2e-15 + cwire)*cspread}
.endif

.option method=trap sparse

.control
* vectors that outlive a transient, made before the first one
let fmax = 0
let fmax16 = 0
let dutyok = 0
let pw = -1
let holdok = 0
let duty_q_ps = -1
let cross_ps = -1
* ---------------- div2: two transients, segments of fixed frequency ----------------
let all2 = 1
let irun = 0
while irun < 2
  alterparam run=$&irun
  reset
  save v(q) v(qb) v(vdd) i(vd2)
  if irun eq 0
    let tend = tend0
    * steps of at most 1 ps for the duty (0.5 ps moves it 0.014 ps, 2 ps 0.08 ps)
    tran 1p $&tend 0 1p
    compose jf values 0 0
    let jf[0] = f1
    let jf[1] = f2
    let nseg = 2
  else
    let tend = tend1
    * steps of at most 2 ps: edges are only counted here
    tran 1p $&tend 0 2p
    compose jf values 0 0 0 0 0 0
    let jf[0] = f3
    let jf[1] = f4
    let jf[2] = f5
    let jf[3] = f6
    let jf[4] = f7
    let jf[5] = f8
    let nseg = 6
  end
  let npt = length(time)
  let tlast = vecmax(time)
  let done = (npt gt 1000) and (abs(tlast - tend) lt 1e-12)
  if done eq 0
    echo "div2 run $&irun: the transient did not complete"
    let all2 = 0
  end
  if done
    let vs = vecmax(v(vdd))
    let tt = time
    let nm1 = npt - 1
    let nm2 = npt - 2
    let ta = tt[0,$&nm2]
    let dtw = tt[1,$&nm1] - ta
    let vq = v(q)
    let vb = v(qb)
    * per sample interval: 50 % rises and falls, 90 % up and 10 % down crossings, crossing times
    let s = vq gt vs/2
    let d = s[1,$&nm1] - s[0,$&nm2]
    let qr = d gt 0.5
    let qf = d lt -0.5
    let s = vq gt 0.9*vs
    let qh = (s[1,$&nm1] - s[0,$&nm2]) gt 0.5
    let s = vq gt 0.1*vs
    let ql = (s[1,$&nm1] - s[0,$&nm2]) lt -0.5
    let sq = vq gt vs/2
    let v0 = vq[0,$&nm2]
    let dv = vq[1,$&nm1] - v0
    let tq = ta + (vs/2 - v0)*dtw/(dv + (dv eq 0)*1e-9)
    let s = vb gt vs/2
    let d = s[1,$&nm1] - s[0,$&nm2]
    let br = d gt 0.5
    let bf = d lt -0.5
    let s = vb gt 0.9*vs
    let bh = (s[1,$&nm1] - s[0,$&nm2]) gt 0.5
    let s = vb gt 0.1*vs
    let bl = (s[1,$&nm1] - s[0,$&nm2]) lt -0.5
    let sb = vb gt vs/2
    let v0 = vb[0,$&nm2]
    let dv = vb[1,$&nm1] - v0
    let tb = ta + (vs/2 - v0)*dtw/(dv + (dv eq 0)*1e-9)
    let same = 1 - abs(sq[0,$&nm2] - sb[0,$&nm2])
    * ---- toggle windows, one a segment, 2 output periods: at 4.8 GHz after the hold ----
    let tseg = 0
    let j = 0
    while j < nseg
      let f = jf[j]
      let tck = 1/f
      let fg = f/1e9
      let w0 = tseg + 2*tck
      let tnext = tseg + ns*tck
      if irun eq 0
        if j eq 0
          let w0 = 13*tck
          let tnext = n1*tck
        else
          let tnext = tseg + n2*tck
        end
      else
        if j eq 0
          let w0 = 6*tck
          let tnext = n3*tck
        end
      end
      let w1 = w0 + 4*tck
      let wm = (ta ge w0) and (ta lt w1)
      * 2 rises, 2 falls, 2 crossings of 90 % up and of 10 % down, for q and for qb
      let k1 = floor(mean(qr*wm)*nm1 + 0.5)
      let k2 = floor(mean(qf*wm)*nm1 + 0.5)
      let k3 = floor(mean(qh*wm)*nm1 + 0.5)
      let k4 = floor(mean(ql*wm)*nm1 + 0.5)
      let k5 = floor(mean(br*wm)*nm1 + 0.5)
      let k6 = floor(mean(bf*wm)*nm1 + 0.5)
      let k7 = floor(mean(bh*wm)*nm1 + 0.5)
      let k8 = floor(mean(bl*wm)*nm1 + 0.5)
      let ok = (k1 eq 2) and (k2 eq 2) and (k3 eq 2) and (k4 eq 2)
      let ok = ok and (k5 eq 2) and (k6 eq 2) and (k7 eq 2) and (k8 eq 2)
      * exact rate: every q rise within 1 % of 2 periods of the grid through the first
      let mr = qr*wm
      let t0 = vecmin(tq*mr + (1 - mr)*1)
      let ph = (tq - t0)/(2*tck)
      let er = abs(ph - floor(ph + 0.5))
      let ok = ok and (vecmax(er*mr) lt 0.01)
      * complementary: q and qb on the same side of mid-swing under 15 % of the time
      let fsame = mean(same*dtw*wm)/mean(dtw*wm)
      let ok = ok and (fsame lt 0.15)
      let all2 = all2 and ok
      if all2
        let fmax = fg
      end
      if ok
        echo "div2 at $&fg GHz divides by 2"
      else
        echo "div2 at $&fg GHz FAILS: q $&k1 $&k2 $&k3 $&k4, qb $&k5 $&k6 $&k7 $&k8 edges, same side $&fsame"
      end
      * ---- duty and crossing at 4.8 GHz (before the hold, 1 output period) and 3.2 GHz ----
      if irun eq 0
        let u0 = w0
        let u1 = w1
        if j eq 0
          let u0 = 5*tck
          let u1 = 7*tck
        end
        let wm = (ta ge u0) and (ta lt u1)
        let mr = qr*wm
        let m2 = qf*wm
        let m3 = bf*wm
        let m4 = br*wm
        let n4 = floor(mean(mr + m2 + m3 + m4)*nm1 + 0.5)
        let t0 = vecmin(tq*mr + (1 - mr)*1)
        * phases in one output period from the first q rise: q rises and qb falls near 0, the others near T
        let ph = (tq - t0)/(2*tck)
        let aqr = (ph - floor(ph + 0.5))*2*tck
        let aqf = (ph - floor(ph))*2*tck
        let ph = (tb - t0)/(2*tck)
        let abf = (ph - floor(ph + 0.5))*2*tck
        let abr = (ph - floor(ph))*2*tck
        let x1 = vecmax(aqr*mr - (1 - mr)*1)
        let y1 = vecmin(aqr*mr + (1 - mr)*1)
        let x2 = vecmax(aqf*m2 - (1 - m2)*1)
        let y2 = vecmin(aqf*m2 + (1 - m2)*1)
        let x3 = vecmax(abf*m3 - (1 - m3)*1)
        let y3 = vecmin(abf*m3 + (1 - m3)*1)
        let x4 = vecmax(abr*m4 - (1 - m4)*1)
        let y4 = vecmin(abr*m4 + (1 - m4)*1)
        * high times against T, worst pair; crossing offsets, worst pair
        let dq = max(max(x2 - y1 - tck, tck - (y2 - x1)), max(x4 - y3 - tck, tck - (y4 - x3)))
        let cr = max(max(x1 - y3, x3 - y1), max(x2 - y4, x4 - y2))
        * signed: q high time - T at the first pair (+: q high longer)
        let sdq = (x2 - x1 - tck)*1e12
        echo "duty at $&fg GHz: q high - T $&sdq ps"
        if j eq 0
          let dq0 = dq
          let cr0 = cr
          let dutyok = (n4 eq 4) and (cr lt 0.25*tck)
          * power: div2's supply over the output period
          let ivd = i(vd2)
          let qd = (ivd[0,$&nm2] + ivd[1,$&nm1])*dtw/2
          let pw = -mean(qd*wm)/mean(dtw*wm)*vs*1e6
          * hold: q and qb parked within 10 % of opposite rails from 2 cycles after en falls
          * until en rises; toggling again after it (ok, the window after the hold)
          let wm = (tt ge (ten0 + 2*tck)) and (tt le ten1)
          let x1 = vecmax(vq*wm)
          let y1 = vecmin(vq*wm + (1 - wm)*10)
          let x2 = vecmax(vb*wm)
          let y2 = vecmin(vb*wm + (1 - wm)*10)
          let okq = (x1 lt 0.1*vs) or (y1 gt 0.9*vs)
          let okb = (x2 lt 0.1*vs) or (y2 gt 0.9*vs)
          let holdok = ok and dutyok and okq and okb and ((x1 lt 0.1*vs) ne (x2 lt 0.1*vs))
        else
          let duty_q_ps = max(dq0, dq)*1e12
          let cross_ps = max(cr0, cr)*1e12
          let dutyok = dutyok and ok and (n4 eq 8) and (cr lt 0.25*tck)
        end
      end
      let tseg = tnext
      let j = j + 1
    end
  end
  let irun = irun + 1
end

* ---------------- div16: one transient, segments of 34 cycles ----------------
alterparam run=2
reset
delete all
save v(q16) v(vdd)
* steps of at most 4 ps: only edges are counted here
tran 1p $&tend2 0 4p
let npt = length(time)
let tlast = vecmax(time)
let done = (npt gt 1000) and (abs(tlast - tend2) lt 1e-12)
if done eq 0
  echo "div16: the transient did not complete"
end
if done
  let vs = vecmax(v(vdd))
  let tt = time
  let nm1 = npt - 1
  let nm2 = npt - 2
  let ta = tt[0,$&nm2]
  let dtw = tt[1,$&nm1] - ta
  let vq = v(q16)
  let s = vq gt vs/2
  let d = s[1,$&nm1] - s[0,$&nm2]
  let qr = d gt 0.5
  let qf = d lt -0.5
  let s = vq gt 0.9*vs
  let qh = (s[1,$&nm1] - s[0,$&nm2]) gt 0.5
  let s = vq gt 0.1*vs
  let ql = (s[1,$&nm1] - s[0,$&nm2]) lt -0.5
  let v0 = vq[0,$&nm2]
  let dv = vq[1,$&nm1] - v0
  let tq = ta + (vs/2 - v0)*dtw/(dv + (dv eq 0)*1e-9)
  compose jf values 0 0 0
  let jf[0] = g1
  let jf[1] = g2
  let jf[2] = g3
  let all16 = 1
  let tseg = 0
  let j = 0
  while j < 3
    let f = jf[j]
    let tck = 1/f
    let fg = f/1e9
    * 2 cycles to settle, then 2 output periods
    let w0 = tseg + 2*tck
    let w1 = w0 + 32*tck
    let wm = (ta ge w0) and (ta lt w1)
    let k1 = floor(mean(qr*wm)*nm1 + 0.5)
    let k2 = floor(mean(qf*wm)*nm1 + 0.5)
    let k3 = floor(mean(qh*wm)*nm1 + 0.5)
    let k4 = floor(mean(ql*wm)*nm1 + 0.5)
    let ok = (k1 eq 2) and (k2 eq 2) and (k3 eq 2) and (k4 eq 2)
    let mr = qr*wm
    let t0 = vecmin(tq*mr + (1 - mr)*1)
    let ph = (tq - t0)/(16*tck)
    let er = abs(ph - floor(ph + 0.5))
    let ok = ok and (vecmax(er*mr) lt 0.01)
    let all16 = all16 and ok
    if all16
      let fmax16 = fg
    end
    if ok
      echo "div16 at $&fg GHz divides by 16"
    else
      echo "div16 at $&fg GHz FAILS: q $&k1 $&k2 $&k3 $&k4 edges"
    end
    let tseg = tseg + m16*tck
    let j = j + 1
  end
end

* ---------------- figures: each only when measured ----------------
echo "fmax_ghz = $&fmax"
echo "div16_fmax_ghz = $&fmax16"
if dutyok
  let duty_err_ps = max(duty_q_ps, cross_ps)
  echo "duty_q_ps = $&duty_q_ps"
  echo "cross_ps = $&cross_ps"
  echo "duty_err_ps = $&duty_err_ps"
else
  echo "duty_err_ps not measured: div2 did not divide at 4.8 or 3.2 GHz"
end
if pw gt 0
  echo "power_uw = $&pw"
else
  echo "power_uw not measured"
end
echo "hold_ok = $&holdok"
.endc
.end
