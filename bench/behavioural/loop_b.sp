Haktap loop closed on stand-ins; swap puts in one transistor block a step
.include dcell_b.sp
.include pfd_b.sp
.include cpbias_b.sp
.include ../../circuit/dcell.sp
.include ../../circuit/cpbias.sp
.include ../../circuit/pfd.sp
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

.param swap=0 fin=4.8e9 band=-1 off_ps=17 ncyc=80 tstep=1p
.param tref={2/fin} bandc=0
.param bb0={bandc-2*floor(bandc/2)} bb1={floor(bandc/2)-2*floor(bandc/4)} bb2={floor(bandc/4)}
.param vcpre=0.36 pfdon=1
.csparam swapc={swap}
.csparam tref={tref}
.csparam band0={band}
.csparam vddc={vdd}
.csparam off_ps={off_ps}
.csparam ncyc={ncyc}
.csparam tstep={tstep}

vdd vdd 0 {vdd}
* logic at preset codes
vb0 b0 0 {vdd*bb0}
vb1 b1 0 {vdd*bb1}
vb2 b2 0 {vdd*bb2}
vcrst vcrst 0 0
vpfden pfden 0 {vdd*pfdon}
vawake awake 0 pwl(0 0 100p 0 110p {vdd})
ven en 0 {vdd}
* div2 output, ideal pair
vq q 0 pulse(0 {vdd} {tref/4} 15p 15p {tref/2-15p} {tref})
vqb qb 0 pulse({vdd} 0 {tref/4} 15p 15p {tref/2-15p} {tref})

* the line
.if (swap == 0)
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd 0 dcell_b
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell_b
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd 0 dcell_b
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd 0 dcell_b
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd 0 dcell_b
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell_b
xl4 t3p t3n t4p t4n bp bn b0 b1 b2 vdd 0 dcell_b
xl5 t4p t4n t5p t5n bp bn b0 b1 b2 vdd 0 dcell_b
xl6 t5p t5n t6p t6n bp bn b0 b1 b2 vdd 0 dcell_b
xl7 t6p t6n t7p t7n bp bn b0 b1 b2 vdd 0 dcell_b
xt8 t7p t7n t8p t8n bp bn b0 b1 b2 vdd 0 dcell_b
xt9 t8p t8n t9p t9n bp bn b0 b1 b2 vdd 0 dcell_b
xdl t9p t9n dlp dln bp bn b0 b1 b2 vdd 0 dcell_b
.else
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
.endif
Cdlp dlp 0 {1.5e-15*cspread}
Cdln dln 0 {1.5e-15*cspread}
* tap loads and wires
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
* ideal phase buffers
Bp0 p0i 0 V = v(vdd)*(0.5+0.5*tanh((v(t0p)-v(vdd)/2)/0.02))
Rp0 p0i p0 250
Cp0 p0 0 {cphase}
Bd8b d8bi 0 V = v(vdd)*(0.5+0.5*tanh((v(t8n)-v(vdd)/2)/0.02))
Rd8b d8bi d8b 250
Cd8b d8b 0 {cphase}

* detector
.if (swap == 3)
xpfd p0 d8b pfden awake up upb dn dnb done vdd 0 pfd
.else
xpfd p0 d8b pfden awake up upb dn dnb done vdd 0 pfd_b
.endif
* pump and bias
.if (swap == 0)
xcp up upb dn dnb en vcrst vcp bp bn vdd 0 cpbias_b
.elseif (swap == 1)
xcp up upb dn dnb en vcrst vcp bp bn vdd 0 cpbias_b vm=0.36
+ bn0=0.341149 bn1=0.6611 bn2=-1.27694 bp0=0.321192 bp1=-0.86395 bp2=1.12028
.else
xcp up upb dn dnb en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
.endif
* loop capacitor
Cloop vcp 0 {160e-15*cspread}
Cwvcp vcp 0 {cwire*cspread}
.ic v(vcp)={vcpre}
.option method=trap itl1=1000

.control
* swap is 0, 1, 2 or 3
if (swapc < 0) | (swapc > 3) | (swapc ne floor(swapc))
  echo "error: swap must be 0, 1, 2 or 3"
  quit 1
end
* constants before any analysis; results carried as strings
let vh = vddc/2
let th = tref/2
let tend = (ncyc + 0.5)*tref
let tlast = tend - tref
let vgv = 0.4555*vddc
set vg = "$&vgv"
* band, detector off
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
* preset, detector off: secant on vcp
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
* closed loop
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
* settling from the 9th ref edge
let settle = 0
let k = nmax
while k >= 9
  if abs(offs[k-1]) >= 5
    let settle = k - 8
    break
  end
  let k = k - 1
end
* loop gain from decay to a quarter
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
echo "swap = $&swapc"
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
