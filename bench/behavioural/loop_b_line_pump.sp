Haktap loop, swap 2: transistor line (dcell) and pump (cpbias), behavioural detector (pfd_b), 160 fF
* The architecture, sections 1 and 3; bench/behavioural/README.md. The third step of "close it
* behavioural first": loop_b_line.sp with the pump and bias swapped for the transistor cpbias (its
* rails, switches, clamps and bias for the cells); the detector stays behavioural (pfd_b). bias_en is
* held high and vcrst low. The band is the one the logic's search would accept (step 0
* of the run).
*
* The loop: an ideal complementary pair at fref = fin/2 (div2's output) drives WS1, WS2, L0..L7, T8,
* T9 and the load stage DL, all one cell with one band code and bias. Tap k is Lk's output; every tap
* and complement 0..9 carries one phase buffer's input (0.31 fF, phbuf's first stage) and its wire.
* p0 (tap 0) and d8b (tap 8's complement) go through ideal non-inverting buffers into {cphase} each;
* the detector compares ref = p0 with fb = d8b; up raises vcp through the pump; the loop capacitor is a
* plain 160 fF (x cspread) on vcp, standing in for loopcap with its hold switch closed. The logic's
* outputs are held at preset codes: band, vcrst low, pfd_en high, awake rising at 100 ps (the detector
* then counts 8 ref cycles and is released on a ref falling edge).
*
* The run, in .control:
*  0. Band, detector off: with vcp at vc_lo's threshold (0.4555 vdd), the first band from 0 whose
*     line is slower than T/2 is the one the logic's search accepts; band >= 0 forces one instead.
*  1. Preset search, detector off: vcp is set by .ic and the offset of d8b's rising edge against p0's
*     is read in open loop; a secant search puts it within 2 ps of off_ps (+17 ps: the line 17 ps too
*     slow, Vc below lock). Wrong sign or no reach shows here first.
*  2. The closed loop from that preset for ncyc reference cycles. Each cycle's offset (d8b rising
*     minus p0 rising, ps; positive: fb lags, the detector gives up) is printed with vcp.
* Figures: spe_ps (mean offset over the last 20 cycles), locked (1 when |offset| < 5 ps on each of
* them), vc_final_v (vcp averaged over the last cycle), preset_offset_ps (cycle 6, before the detector
* acts), settle_cycles (cycles from the detector's first action until |offset| stays under 5 ps),
* gain_per_cycle (the loop's a, from the decay of the offset), pp_last20_ps (spread of the last 20).
.include ../../circuit/dcell.sp
.include pfd_b.sp
.include ../../circuit/cpbias.sp

* fin is the ckin frequency (4.8 GHz: fref 2.4 GHz; 3.2 GHz: fref 1.6 GHz); band is the code held,
* or -1: the first band the logic's search would accept (step 0 of the run)
.param fin=4.8e9 band=-1 off_ps=17 ncyc=80 tstep=1p
.param tref={2/fin} bandc=0
.param bb0={bandc-2*floor(bandc/2)} bb1={floor(bandc/2)-2*floor(bandc/4)} bb2={floor(bandc/4)}
.param vcpre=0.36 pfdon=1
.csparam tref={tref}
.csparam band0={band}
.csparam vddc={vdd}
.csparam off_ps={off_ps}
.csparam ncyc={ncyc}
.csparam tstep={tstep}

vdd vdd 0 {vdd}
* logic outputs at preset codes
vb0 b0 0 {vdd*bb0}
vb1 b1 0 {vdd*bb1}
vb2 b2 0 {vdd*bb2}
vcrst vcrst 0 0
vpfden pfden 0 {vdd*pfdon}
vawake awake 0 pwl(0 0 100p 0 110p {vdd})
ven en 0 {vdd}
* div2's output stand-in: an ideal complementary pair at fref, 15 ps edges, 50 % duty
vq q 0 pulse(0 {vdd} {tref/4} 15p 15p {tref/2-15p} {tref})
vqb qb 0 pulse({vdd} 0 {tref/4} 15p 15p {tref/2-15p} {tref})

* the line
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd 0 dcell
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd 0 dcell
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd 0 dcell
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell
xl4 t3p t3n t4p t4n bp bn b0 b1 b2 vdd 0 dcell
xl5 t4p t4n t5p t5n bp bn b0 b1 b2 vdd 0 dcell
xl6 t5p t5n t6p t6n bp bn b0 b1 b2 vdd 0 dcell
xl7 t6p t6n t7p t7n bp bn b0 b1 b2 vdd 0 dcell
xt8 t7p t7n t8p t8n bp bn b0 b1 b2 vdd 0 dcell
xt9 t8p t8n t9p t9n bp bn b0 b1 b2 vdd 0 dcell
xdl t9p t9n dlp dln bp bn b0 b1 b2 vdd 0 dcell
Cdlp dlp 0 {1.5e-15*cspread}
Cdln dln 0 {1.5e-15*cspread}
* phase-buffer inputs on every tap and complement, and the wire on every line net
.param cbuf=0.31e-15
Cb0p t0p 0 {cbuf+cwire*cspread}
Cb0n t0n 0 {cbuf+cwire*cspread}
Cb1p t1p 0 {cbuf+cwire*cspread}
Cb1n t1n 0 {cbuf+cwire*cspread}
Cb2p t2p 0 {cbuf+cwire*cspread}
Cb2n t2n 0 {cbuf+cwire*cspread}
Cb3p t3p 0 {cbuf+cwire*cspread}
Cb3n t3n 0 {cbuf+cwire*cspread}
Cb4p t4p 0 {cbuf+cwire*cspread}
Cb4n t4n 0 {cbuf+cwire*cspread}
Cb5p t5p 0 {cbuf+cwire*cspread}
Cb5n t5n 0 {cbuf+cwire*cspread}
Cb6p t6p 0 {cbuf+cwire*cspread}
Cb6n t6n 0 {cbuf+cwire*cspread}
Cb7p t7p 0 {cbuf+cwire*cspread}
Cb7n t7n 0 {cbuf+cwire*cspread}
Cb8p t8p 0 {cbuf+cwire*cspread}
Cb8n t8n 0 {cbuf+cwire*cspread}
Cb9p t9p 0 {cbuf+cwire*cspread}
Cb9n t9n 0 {cbuf+cwire*cspread}
Cw1p w1p 0 {cwire*cspread}
Cw1n w1n 0 {cwire*cspread}
Cw2p w2p 0 {cwire*cspread}
Cw2n w2n 0 {cwire*cspread}
Cwdp dlp 0 {cwire*cspread}
Cwdn dln 0 {cwire*cspread}
* ideal phase buffers for the two phases the detector reads: same delay, 10 ps pole into the lanes' load
Bp0 p0i 0 V = v(vdd)*(0.5+0.5*tanh((v(t0p)-v(vdd)/2)/0.02))
Rp0 p0i p0 250
Cp0 p0 0 {cphase}
Bd8b d8bi 0 V = v(vdd)*(0.5+0.5*tanh((v(t8n)-v(vdd)/2)/0.02))
Rd8b d8bi d8b 250
Cd8b d8b 0 {cphase}

* detector, pump and bias, loop capacitor
xpfd p0 d8b pfden awake up upb dn dnb vdd 0 pfd_b
xcp up upb dn dnb en vcrst vcp bp bn vdd 0 cpbias
Cloop vcp 0 {160e-15*cspread}
Cwvcp vcp 0 {cwire*cspread}
.ic v(vcp)={vcpre}
.option method=trap itl1=1000

.control
* scalars made before the first analysis live in the const plot and are seen from every plot;
* values found inside an analysis are carried to the next one as strings (set)
let vh = vddc/2
let th = tref/2
let tend = (ncyc + 0.5)*tref
let tlast = tend - tref
let vgv = 0.4555*vddc
set vg = "$&vgv"
* ---- 0. band, detector off: the first band from 0 whose line is slower than T/2 with vcp at vc_lo's
* threshold (15 % of the range above its floor), as the logic's search accepts it; or band if >= 0
alterparam pfdon=0
alterparam vcpre=$vg
let bv = 0
if band0 >= 0
  let bv = band0
end
set b = "$&bv"
while $b < 8
  alterparam bandc=$b
  reset
  tran $&tstep 3n
  let tp = -1
  let td = -1
  meas tran tp when v(p0)=$&vh rise=3
  let tlo = tp - th
  meas tran td when v(d8b)=$&vh rise=1 from=$&tlo
  if (tp <= 0) | (td <= 0)
    echo "error: no edges in band $b at vc=$vg"
    quit 1
  end
  let f = (td - tp)*1e12
  echo "band_try band=$b vc=$vg offset_ps=$&f"
  if (f > 0) | (band0 >= 0)
    break
  end
  let bv = $b + 1
  set b = "$&bv"
end
if $b > 7
  echo "error: no band is slower than T/2 at the lower guard"
  quit 1
end
* ---- 1. preset, detector off: a secant search on vcp from that point for an offset of off_ps
set x0 = 0
set f0 = 0
set x1 = $vg
set f1 = "$&f"
set vbest = $vg
let e = abs(f - off_ps)
set ebest = "$&e"
set it = 1
while $it < 8
  let e = $ebest
  if e < 2
    break
  end
  let x0 = $x0
  let f0 = $f0
  let x1 = $x1
  let f1 = $f1
  if $it = 1
    let vc = x1 - 0.02
    if f1 > off_ps
      let vc = x1 + 0.02
    end
  else
    if f1 = f0
      break
    end
    let vc = x1 - (f1 - off_ps)*(x1 - x0)/(f1 - f0)
  end
  if vc < 0.29
    let vc = 0.29
  end
  if vc > 0.43
    let vc = 0.43
  end
  set vc = "$&vc"
  alterparam vcpre=$vc
  reset
  tran $&tstep 3n
  let tp = -1
  let td = -1
  meas tran tp when v(p0)=$&vh rise=3
  let tlo = tp - th
  meas tran td when v(d8b)=$&vh rise=1 from=$&tlo
  if (tp <= 0) | (td <= 0)
    echo "error: no edges in the preset search at vc=$vc"
    quit 1
  end
  let f = (td - tp)*1e12
  echo "preset_try vc=$vc offset_ps=$&f"
  let e = abs(f - off_ps)
  if e < $ebest
    set ebest = "$&e"
    set vbest = $vc
  end
  set x0 = $x1
  set f0 = $f1
  set x1 = $vc
  set f1 = "$&f"
  let itn = $it + 1
  set it = "$&itn"
end
* ---- 2. the closed loop from the preset
alterparam pfdon=1
alterparam vcpre=$vbest
reset
tran $&tstep $&tend
let nmax = ncyc - 1
let offs = vector(nmax)
let k = 1
while k <= nmax
  let tp = -1
  let td = -1
  meas tran tp when v(p0)=$&vh rise=$&k
  let tlo = tp - th
  if tp > 0
    meas tran td when v(d8b)=$&vh rise=1 from=$&tlo
  end
  if (tp < 0) | (td < 0)
    echo "error: cycle $&k has no p0 or d8b edge"
    quit 1
  end
  let vk = 0
  meas tran vk find v(vcp) at=$&tp
  let o = (td - tp)*1e12
  let offs[k-1] = o
  echo "cycle $&k offset_ps=$&o vcp_v=$&vk"
  let k = k + 1
end
* last 20 cycles
let last = offs[nmax-20,nmax-1]
let spe = mean(last)
let lockd = 1
if vecmax(abs(last)) >= 5
  let lockd = 0
end
let sprd = vecmax(last) - vecmin(last)
* the detector's first action: the 9th ref rising edge is the first one it takes
let settle = 0
let k = nmax
while k >= 9
  if abs(offs[k-1]) >= 5
    let settle = k - 8
    break
  end
  let k = k - 1
end
* loop gain a: the error's decay per cycle, from the first cycle the detector acts on (cycle 9) to the
* first cycle whose error about the final value is under a quarter of it
let e1 = offs[8] - spe
let k2 = 9
while k2 < nmax - 1
  if abs(offs[k2] - spe) < abs(e1)/4
    break
  end
  let k2 = k2 + 1
end
let e2 = offs[k2] - spe
let agn = 0
if abs(e1) > 4
  let agn = 1 - (abs(e2)/abs(e1))^(1/(k2 - 8))
end
let pre = offs[5]
let vcf = 0
meas tran vcf avg v(vcp) from=$&tlast to=$&tend
echo "band = $b"
echo "preset_vc_v = $vbest"
echo "preset_offset_ps = $&pre"
echo "settle_cycles = $&settle"
echo "gain_per_cycle = $&agn"
echo "pp_last20_ps = $&sprd"
echo "spe_ps = $&spe"
echo "locked = $&lockd"
echo "vc_final_v = $&vcf"
.endc
.end
