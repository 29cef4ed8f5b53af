Haktap divider bench: div2 toggle sweep, duty error, power and hold; div16 toggle sweep
* Figures (each printed only when measured in this run):
*   fmax_ghz        highest input frequency of the div2 list such that it and every lower
*                   one divide correctly (q exactly f/2, q and qb complementary, full swing)
*   duty_err_ps     worst of |q high time - T|, |qb high time - T| and the q/qb mid-swing
*                   crossing offset at each edge, at 4.8 GHz and 3.2 GHz (T = input period)
*   duty_q_ps, cross_ps  the two parts of duty_err_ps
*   power_uw        div2's average supply power at 4.8 GHz, over whole output periods
*   hold_ok         1 when en low freezes q/qb at full swing and en high resumes toggling
*   div16_fmax_ghz  as fmax_ghz, for div16 alone (q exactly f/16, full swing)
* Each point is a bounded transient of a fixed count of input cycles: 4 to 8 cycles to settle,
* then a window of whole output periods in which every output edge is counted.

* --- run parameters, changed by alterparam in the control block ---------------------
* on16 = 0: the div2 netlist; on16 = 1: the div16 netlist (.if, re-read at each reset,
* so each run simulates only the block it measures)
.param on16=0
.param fck=4e9
.param trk={min(20p, 0.2/fck)}
.param ten0=1 ten1=2
.param tr16={min(20p, 0.2/fck)}

* Supplies ramp up over the first 100 ps: the operating point is found at 0 V, where it
* always converges (with the supply up it fails at 0 C), and every run starts the same way.
vdd vdd 0 pwl(0 0 100p {vdd})
.if (on16 == 0)
* --- div2 under test: its own supply, so power_uw is its alone ----------------------
vd2 vd2 0 pwl(0 0 100p {vdd})
* ideal single-ended input clock
vck ck 0 pulse(0 {vdd} 0 {trk} {trk} {0.5/fck-trk} {1/fck})
* en: high, low from ten0 to ten1 (the hold run; elsewhere beyond the run's end)
ven en 0 pwl(0 {vdd} {ten0} {vdd} {ten0+20p} 0 {ten1} 0 {ten1+20p} {vdd})
xd2 ck en q qb vd2 0 div2
* each of q and qb: the first delay cell's input (1.5 fF), a kit BUFx2 (div16's buffer
* on q, its twin on qb) and the net's wire load
cq q 0 {(1.5e-15 + cwire)*cspread}
cqb qb 0 {(1.5e-15 + cwire)*cspread}
xbq 0 vdd q bq BUFx2_ASAP7_75t_R
xbb 0 vdd qb bqb BUFx2_ASAP7_75t_R
* the buffers drive div16's clock pin and its twin's dummy: 1 fF each with wire
cbq bq 0 {(1e-15 + cwire)*cspread}
cbqb bqb 0 {(1e-15 + cwire)*cspread}
* 50 mV on sb at the start, so the symmetric latches never power up balanced on their
* metastable point
.ic v(xd2.sb)=0.05
.else
* --- div16 under test, alone: ideal source through the kit buffer that feeds it ------
vck16 ck16i 0 pulse(0 {vdd} 0 {tr16} {tr16} {0.5/fck-tr16} {1/fck})
xb16 0 vdd ck16i ck16 BUFx2_ASAP7_75t_R
cck16 ck16 0 {cwire*cspread}
xd16 ck16 q16 vdd 0 div16
* q16 feeds the logic's clock: 2 fF of clock pins and wire
cq16 q16 0 {(2e-15 + cwire)*cspread}
.endif

.option method=trap

.control
* No meas here: edges are found and timed from the samples (linear interpolation between
* the two points around each crossing), so no measure can fail or leave a stale value.
* ---- the list of runs -------------------------------------------------------------
* kind 1: div2 toggle point; 2: div2 duty and power point; 3: div2 hold; 4: div16 point
compose jkind values 1 1 1 1 1 1 1 1 1 2 2 3 4 4 4 4 4 4
compose jfreq values 4e9 5e9 5.5e9 6e9 7e9 8e9 9e9 10e9 12e9 4.8e9 3.2e9 4.8e9 1.6e9 3e9 4e9 5e9 6e9 8e9
let njob = length(jkind)

* every vector that outlives a transient is made here, before the first one, so that
* each run updates it rather than a copy in the run's own plot
let fmax = 0
let fmax16 = 0
let all2 = 1
let all16 = 1
let dutyq = 0
let cross = 0
let dutyok = 1
let ndutyrun = 0
let pw = -1
let holdok = 0
let nholdrun = 0
let kind = 0
let f = 0
let tck = 0
let fg = 0
let ratio = 0
let nset = 0
let nper = 0
let tstep = 0
let ten0 = 0
let ten1 = 0
let tw = 0
let ta = 0
let tb = 0
let runok = 0
let npt = 0
let tend = 0

let j = 0
while j < njob
  let kind = jkind[j]
  let f = jfreq[j]
  let tck = 1/f
  let fg = f/1e9
  * ---- set up the run: steps of at most 1 ps (ASAP7 fails to converge at longer
  * ones), 0.5 ps for the duty runs ----
  alterparam fck=$&f
  if kind eq 4
    * div16: 4 cycles to settle, then 2 output periods (32 input cycles)
    alterparam on16=1
    let ratio = 16
    let nset = 4
    let nper = 2
    let tstep = 1e-12
  else
    * div2: 8 cycles to settle (4 are too few at 12 GHz), then 6 output periods
    alterparam on16=0
    let ratio = 2
    let nset = 8
    let nper = 6
    let tstep = 1e-12
  end
  if kind eq 2
    * duty: 6 cycles to settle, then 8 output periods
    let nset = 6
    let nper = 8
    let tstep = 0.5e-12
  end
  if kind eq 3
    * en falls 12.37 input cycles in, rises 14.61 cycles later: not aligned to ck
    let ten0 = 12.37*tck
    let ten1 = ten0 + 14.61*tck
    alterparam ten0=$&ten0
    alterparam ten1=$&ten1
  else
    alterparam ten0=1
    alterparam ten1=2
  end
  reset
  * ---- the transient: only the counted window is stored (the hold run stores all) ----
  let tw = nper*ratio*tck
  let ta = (nset + 0.25)*tck
  let tb = ta + tw
  if kind eq 3
    let ta = 0
    let tb = ten1 + 12.5*tck
  end
  let npt = 0
  let tend = 0
  tran $&tstep $&tb $&ta $&tstep
  * a run that stopped (no data, or data ending short of tb) counts as not dividing
  let npt = length(time)
  let tend = vecmax(time)
  if (npt lt 100) or (abs(tend - tb) gt 1e-12)
    echo "point: kind $&kind at $&fg GHz: the transient did not complete"
    let kind = -1
    let runok = 0
  end
  if kind ge 0
    let vs = vecmax(v(vdd))
    let vth = vs/2
    let vhi = 0.9*vs
    let vlo = 0.1*vs
    let tt = time
    let npt = length(tt)
    let nm1 = npt - 1
    let nm2 = npt - 2
    let t0 = tt[0,$&nm2]
    let dtw = tt[1,$&nm1] - t0
    if kind eq 4
      let vq = v(q16)
      let vb = v(q16)
    else
      let vq = v(q)
      let vb = v(qb)
    end
    * mid-swing state of q and qb at each sample, and its changes
    let sq = vq gt vth
    let sb = vb gt vth
    let eq0 = sq[1,$&nm1] - sq[0,$&nm2]
    let eb0 = sb[1,$&nm1] - sb[0,$&nm2]
    * the mid-swing crossing time in every sample interval (used where there is one)
    let v0 = vq[0,$&nm2]
    let dv = vq[1,$&nm1] - v0
    let tcq = t0 + (vth - v0)*dtw/(dv + (dv eq 0)*1e-9)
    let v0 = vb[0,$&nm2]
    let dv = vb[1,$&nm1] - v0
    let tcb = t0 + (vth - v0)*dtw/(dv + (dv eq 0)*1e-9)
    * ---- windows: one for kinds 1, 2, 4; three for the hold run ----
    let nwin = 1
    if kind eq 3
      let nwin = 3
    end
    let runok = 1
    let iw = 0
    while iw < nwin
      let w0 = ta
      let w1 = tb
      let kexp = nper
      if kind eq 3
        if iw eq 0
          * toggling before en falls: 4 output periods
          let w0 = 4.3*tck
          let w1 = w0 + 8*tck
          let kexp = 4
        end
        if iw eq 1
          * frozen: from 4 cycles after en falls to 2 cycles before it rises
          let w0 = ten0 + 4*tck
          let w1 = ten1 - 2*tck
          let kexp = 0
        end
        if iw eq 2
          * toggling again from 4 cycles after en rises: 4 output periods
          let w0 = ten1 + 4*tck
          let w1 = w0 + 8*tck
          let kexp = 4
        end
      end
      let wm = (tt ge w0) and (tt le w1)
      let wm1 = wm[1,$&nm1]
      let eqm = eq0*wm1
      let ebm = eb0*wm1
      * q (and qb): exactly kexp rises and kexp falls at mid-swing in the window
      let nr = floor(mean(eqm gt 0.5)*nm1 + 0.5)
      let nf = floor(mean(eqm lt -0.5)*nm1 + 0.5)
      let ok = (nr eq kexp) and (nf eq kexp)
      if kind ne 4
        let nrb = floor(mean(ebm gt 0.5)*nm1 + 0.5)
        let nfb = floor(mean(ebm lt -0.5)*nm1 + 0.5)
        let ok = ok and (nrb eq kexp) and (nfb eq kexp)
        * complementary: q and qb on the same side of mid-swing < 15 % of the time
        let same = 1 - abs(sq[0,$&nm2] - sb[0,$&nm2])
        let fsame = mean(same*dtw*wm1)/mean(dtw*wm1)
        let ok = ok and (fsame lt 0.15)
      end
      if kexp eq 0
        * frozen: q and qb parked within 10 % of opposite rails all through the window
        let vmax = vecmax(vq*wm)
        let vmin = vecmin(vq*wm + (1 - wm)*10)
        let okq = (vmax lt vlo) or (vmin gt vhi)
        let vmax = vecmax(vb*wm)
        let vmin = vecmin(vb*wm + (1 - wm)*10)
        let okb = (vmax lt vlo) or (vmin gt vhi)
        let ok = ok and okq and okb
      end
      let swing = 1
      if ok and (kexp gt 0)
        * walk the edges in time order: keep their times, and check full swing between
        * each pair of successive crossings (above 90 % after a rise, below 10 % after a
        * fall); the part before the first and after the last crossing is not judged
        let eany = abs(eqm) + abs(ebm)
        let tqr = vector(kexp + 1)
        let tqf = vector(kexp + 1)
        let tbr = vector(kexp + 1)
        let tbf = vector(kexp + 1)
        let iqr = 0
        let iqf = 0
        let ibr = 0
        let ibf = 0
        let lq = -1
        let lb = -1
        let i = 0
        while i lt nm1
          if eany[i] gt 0.5
            if abs(eqm[i]) gt 0.5
              if lq ge 0
                let a = lq + 1
                if eqm[i] lt -0.5
                  let swing = swing and (vecmax(vq[$&a,$&i]) gt vhi)
                else
                  let swing = swing and (vecmin(vq[$&a,$&i]) lt vlo)
                end
              end
              let lq = i
              if eqm[i] gt 0.5
                let tqr[iqr] = tcq[i]
                let iqr = iqr + 1
              else
                let tqf[iqf] = tcq[i]
                let iqf = iqf + 1
              end
            end
            if (kind ne 4) and (abs(ebm[i]) gt 0.5)
              if lb ge 0
                let a = lb + 1
                if ebm[i] lt -0.5
                  let swing = swing and (vecmax(vb[$&a,$&i]) gt vhi)
                else
                  let swing = swing and (vecmin(vb[$&a,$&i]) lt vlo)
                end
              end
              let lb = i
              if ebm[i] gt 0.5
                let tbr[ibr] = tcb[i]
                let ibr = ibr + 1
              else
                let tbf[ibf] = tcb[i]
                let ibf = ibf + 1
              end
            end
          end
          let i = i + 1
        end
        let ok = ok and swing
      end
      if ok eq 0
        echo "window $&iw: expected $&kexp edges, q rises $&nr falls $&nf, full swing $&swing"
      end
      let runok = runok and ok
      let iw = iw + 1
    end
    * ---- exact rate (kinds 1, 2, 4): mean period of q's rising edges against ratio/f ----
    if (kind ne 3) and runok
      let kl = nper - 1
      let pav = (tqr[$&kl] - tqr[0])/(nper - 1)
      let runok = abs(pav/(ratio*tck) - 1) lt 0.002
      if runok eq 0
        echo "mean output period off: $&pav s"
      end
    end
    if runok
      echo "point: kind $&kind at $&fg GHz divides by $&ratio"
    else
      echo "point: kind $&kind at $&fg GHz FAILS to divide by $&ratio"
    end
  end
  let kind = jkind[j]
  * ---- kinds 1 and 4: the frequency sweeps ----
  if kind eq 1
    let all2 = all2 and runok
    if all2
      let fmax = fg
    end
  end
  if kind eq 4
    let all16 = all16 and runok
    if all16
      let fmax16 = fg
    end
  end
  * ---- kind 2: duty error and crossing offset, edge by edge; power at 4.8 GHz ----
  if kind eq 2
    let ndutyrun = ndutyrun + 1
    if runok
      * pair each edge with its partner: q falls T after each rise, qb falls with each
      * q rise and rises with each q fall; offsets in index are 0 or +-1
      let ofq = floor((tqr[0] + tck - tqf[0])/(2*tck) + 0.5)
      let ofb = floor((tbr[0] + tck - tbf[0])/(2*tck) + 0.5)
      let ocr = floor((tqr[0] - tbf[0])/(2*tck) + 0.5)
      let ocf = floor((tqf[0] - tbr[0])/(2*tck) + 0.5)
      * edges 1..nper-3: every partner index stays inside 0..nper-1
      let r = 1
      while r lt (nper - 2)
        let rp = r + 1
        let iq = r + ofq
        let ib = r + ofb
        let ic = r + ocr
        let id = r + ocf
        let per = tqr[$&rp] - tqr[$&r]
        let dq = abs((tqf[$&iq] - tqr[$&r]) - per/2)
        let perb = tbr[$&rp] - tbr[$&r]
        let db = abs((tbf[$&ib] - tbr[$&r]) - perb/2)
        let cr = abs(tqr[$&r] - tbf[$&ic])
        let cf = abs(tqf[$&r] - tbr[$&id])
        if (cr gt 0.25*tck) or (cf gt 0.25*tck)
          let dutyok = 0
        end
        let dutyq = max(dutyq, max(dq, db))
        let cross = max(cross, max(cr, cf))
        let r = r + 1
      end
      if f eq 4.8e9
        * div2's supply power: its current integrated over the window (whole periods)
        let ivd = i(vd2)
        let qd = (ivd[0,$&nm2] + ivd[1,$&nm1])*dtw/2
        let span = tt[$&nm1] - tt[0]
        let pw = -mean(qd)*nm1/span*vs*1e6
      end
    else
      let dutyok = 0
    end
  end
  * ---- kind 3: hold ----
  if kind eq 3
    let nholdrun = 1
    let holdok = runok
  end
  let j = j + 1
end

* ---- figures: each only when measured in this run ----
echo "fmax_ghz = $&fmax"
echo "div16_fmax_ghz = $&fmax16"
if dutyok and (ndutyrun eq 2)
  let duty_q_ps = dutyq*1e12
  let cross_ps = cross*1e12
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
if nholdrun eq 1
  echo "hold_ok = $&holdok"
end
.endc
.end
