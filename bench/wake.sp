Haktap div2 wake parity bench
.param fck=4.8e9
.param tck={1/fck}
.param tr=15p
* en: falls 10.37 periods in, held 15 periods (odd), again 16 periods after wake for 16 (even)
.param ten0={10.37*tck} ten1={ten0 + 15*tck} ten2={ten1 + 16*tck} ten3={ten2 + 16*tck}
.csparam tck={tck} ten0={ten0} ten1={ten1} ten2={ten2} ten3={ten3}

* kit BUFx2 as its six devices, its input net's extracted 0.15 fF lumped
.subckt bufx2 a y vdd vss
cin a vss 0.15f
Nb0n ab a vss vss nmos_rvt l=20n nfin=2
Nb0p ab a vdd vdd pmos_rvt l=20n nfin=2
Nb1n y ab vss vss nmos_rvt l=20n nfin=6
Nb1p y ab vdd vdd pmos_rvt l=20n nfin=6
.ends bufx2

* supplies ramp from 0 V: the operating point always converges
vdd vdd 0 pwl(0 0 100p {vdd})
vd2 vd2 0 pwl(0 0 100p {vdd})
* ckin driver: 15 ps edges through 300 Ohm
vck ckd 0 pulse(0 {vdd} 0 {tr} {tr} {0.5*tck - tr} {tck})
rck ckd ck 300
* wire load
Cw_ck ck 0 {cwire*cspread}
ven en 0 pwl(0 {vdd} {ten0} {vdd} {ten0+20p} 0 {ten1} 0 {ten1+20p} {vdd} {ten2} {vdd} {ten2+20p} 0 {ten3} 0 {ten3+20p} {vdd})
xd2 ck en q qb vd2 0 div2
* q and qb loads: first delay cell, wire, div16's buffer and its twin
cq q 0 {(1.5e-15 + cwire)*cspread}
cqb qb 0 {(1.5e-15 + cwire)*cspread}
xbq q bq vdd 0 bufx2
xbb qb bqb vdd 0 bufx2
cbq bq 0 {(1e-15 + cwire)*cspread}
cbqb bqb 0 {(1e-15 + cwire)*cspread}
* breaks the mirror latches' symmetry at 0 V
.ic v(xd2.sb)=0.05 v(xd2.psb)=0.05

.option method=trap sparse

.control
save v(q) v(qb) v(vdd) i(vd2)
let t0 = ten0
let t1 = ten1
let t2 = ten2
let t3 = ten3
let tend = t3 + 13*tck
* steps of at most 1 ps (ASAP7)
tran 1p $&tend 0 1p
let npt = length(time)
let tlast = vecmax(time)
if (npt lt 1000) or (abs(tlast - tend) gt 1e-12)
  echo "wake: the transient did not complete, no figures"
  quit
end
let vs = vecmax(v(vdd))
let vth = vs/2
let tt = time
let nm1 = npt - 1
let nm2 = npt - 2
let ta = tt[0,$&nm2]
let dtw = tt[1,$&nm1] - ta
* q's and qb's mid-swing rises and crossing times, per sample interval
let vq = v(q)
let vb = v(qb)
let sq = vq gt vth
let sb = vb gt vth
let rq = (sq[1,$&nm1] - sq[0,$&nm2]) gt 0.5
let ex = abs(sq[1,$&nm1] - sq[0,$&nm2]) + abs(sb[1,$&nm1] - sb[0,$&nm2])
let v0 = vq[0,$&nm2]
let dv = vq[1,$&nm1] - v0
let tq = ta + (vth - v0)*dtw/(dv + (dv eq 0)*1e-9)
let tq = tq*rq
let per2 = 2*tck
* two standbys: [t0, t1] odd, [t2, t3] even
let k = 0
while k < 2
  if k eq 0
    let ts = t0
    let tw = t1
    let tr0 = 4*tck
  else
    let ts = t2
    let tw = t3
    let tr0 = t1 + 4*tck
  end
  * old grid: the last q rise before en falls; the rises before it on the same grid
  let wr = (ta ge tr0) and (ta lt ts)
  let tg = vecmax(tq*wr)
  let ph = (tq - tg)/per2
  let er = (ph - floor(ph + 0.5))*per2
  let nref = floor(mean(rq*wr)*nm1 + 0.5)
  let eref = vecmax(abs(er)*rq*wr)
  * held: no q or qb crossing from 2 periods after en falls until en rises
  let wh = (ta ge (ts + 2*tck)) and (ta lt tw)
  let nheld = floor(mean(ex*wh)*nm1 + 0.5)
  * after wake: every q rise within 12 periods of en rising on the old grid, at least 4 (one
  * output period may pass while en is retimed and q already stands at its grid level)
  let ww = (ta ge tw) and (ta lt (tw + 12*tck))
  let nwake = floor(mean(rq*ww)*nm1 + 0.5)
  let ewake = vecmax(abs(er)*rq*ww)
  let eps = ewake*1e12
  let pok = (nref ge 3) and (eref lt 0.02*tck) and (nheld eq 0) and (nwake ge 4) and (ewake lt 0.1*tck)
  if k eq 0
    echo "odd hold: $&nref rises before, $&nheld crossings held, $&nwake rises after wake"
    let parity_odd_ok = pok
    let phase_err_odd_ps = eps
  else
    echo "even hold: $&nref rises before, $&nheld crossings held, $&nwake rises after wake"
    let parity_even_ok = pok
    let phase_err_even_ps = eps
  end
  let k = k + 1
end
* div2's supply power while held (parity divider and clock phases), 10 whole periods of the even hold
let wp = (ta ge (t2 + 3*tck)) and (ta lt (t2 + 13*tck))
let ivd = i(vd2)
let qd = (ivd[0,$&nm2] + ivd[1,$&nm1])*dtw/2
let pstby = -mean(qd*wp)/mean(dtw*wp)*vs*1e6
echo "standby_uw = $&pstby"
echo "parity_odd_ok = $&parity_odd_ok"
echo "phase_err_odd_ps = $&phase_err_odd_ps"
echo "parity_even_ok = $&parity_even_ok"
echo "phase_err_even_ps = $&phase_err_even_ps"
.endc
.end
