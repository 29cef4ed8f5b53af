vcmon bench: vcmon on cpbias's vcp and its loop capacitor, clocked by div16 as clk_logic in the core
.include $ROOT/circuit/haktap_core.sp
.param part=1
.param vcf=0.43 vct=0.60
.param thl={vcf+0.15*(vct-vcf)} thh={vct-0.15*(vct-vcf)}
.param te=20n tl=6.6667n l0={0.456*vdd-0.005} l1=0.33 l3=0.41 l4=0.40 lfl=0.29 ltp=0.44
.option method=gear abstol=1e-11 reltol=1e-4
vcs ncs 0 {cspread}
vpl nthl 0 {thl}
vph nthh 0 {thh}
vrg nrg 0 {vct-vcf}
.if (part == 1)
* supplies ramped: the run starts from zero with uic (the dividers' latches give no operating point)
vsup vdd 0 pwl(0 0 20p {vdd})
* ckin at 4.8 GHz, 15 ps edges through 300 Ohm, into div2, the kit buffer and div16 as in the core:
* clk_logic at 150 MHz; div2 released at 0.1 ns; WS1 on q, qb as their load
vdm vdm 0 pwl(0 0 20p {vdd})
vaw awake 0 pwl(0 0 0.1n 0 0.115n {vdd})
vck ckd 0 pulse(0 {vdd} 0.2n 15p 15p 89.17p 208.33p)
Rck ckd ckin 300
xdiv2 ckin awake q qb vdd 0 div2
xbq 0 vdd q qbuf BUFx2_ASAP7_75t_R
xbqb 0 vdd qb qbbuf BUFx2_ASAP7_75t_R
xdiv16 qbuf clk_logic vdd 0 div16
Cqbb qbbuf 0 {0.5e-15}
xws1 q qb w1p w1n bp bn z z z vdd 0 dcell
Cl1p w1p 0 {2.0e-15*cspread}                    $ WS2's input, as DL's load in the core
Cl1n w1n 0 {2.0e-15*cspread}
* cpbias awake, pump idle (up, dn low), band 0, its loop capacitor on vcp
vz z 0 0
vhi hi 0 pwl(0 0 20p {vdd})
xcp z hi z hi hi z z z z vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
xlc vcp vcap hi vdd 0 loopcap
* vcp's level through 300 Ohm from a stepped source (sw closed), floating on the loop capacitor while
* sw is open; times from te, a clk_logic edge (e_k = te + k tl): the clamp flags at vc_floor - 10 mV and
* vc_top + 10 mV, then th_lo - 5 mV at e1 (the preamp's recovery) and e2, th_lo + 5 mV at e3, th_hi + 5 mV
* at e4, th_hi - 5 mV floating at e5, th_lo + 5 mV floating at e6
vsrc src 0 pwl(0 {l0} {te+0.3n} {l0} {te+0.32n} {lfl} {te+2.3n} {lfl} {te+2.32n} {ltp} {te+4.3n} {ltp}
+ {te+4.32n} {l0} {te+2*tl+0.3n} {l0} {te+2*tl+0.32n} {l1} {te+3*tl+0.3n} {l1} {te+3*tl+0.32n} {l3}
+ {te+4*tl+0.3n} {l3} {te+4*tl+0.32n} {l4} {te+5*tl+3.4n} {l4} {te+5*tl+3.42n} {l1})
Rsrc src srcr 300
vsw sw 0 pwl(0 {vdd} {te+4*tl+1.5n} {vdd} {te+4*tl+1.52n} 0 {te+5*tl+3.5n} 0 {te+5*tl+3.52n} {vdd}
+ {te+5*tl+5.0n} {vdd} {te+5*tl+5.02n} 0)
.model swi sw vt={0.5*vdd} vh=0.01 ron=1 roff=1e14
ssrc srcr vcp sw 0 swi
xvm vcp th_lo th_hi cl_lo cl_hi clk_logic vc_lo vc_hi clamp_lo clamp_hi vdm 0 vcmon
clo vc_lo 0 1f
chi vc_hi 0 1f
ccl_lo clamp_lo 0 1f
ccl_hi clamp_hi 0 1f
* wire load
Cw_ckin ckin 0 {cwire*cspread}
Cw_q q 0 {cwire*cspread}
Cw_qb qb 0 {cwire*cspread}
Cw_qbuf qbuf 0 {cwire*cspread}
Cw_qbbuf qbbuf 0 {cwire*cspread}
Cw_clk_logic clk_logic 0 {cwire*cspread}
Cw_w1p w1p 0 {cwire*cspread}
Cw_w1n w1n 0 {cwire*cspread}
Cw_vcp vcp 0 {cwire*cspread}
Cw_srcr srcr 0 {cwire*cspread}
Cw_vcap vcap 0 {cwire*cspread}
Cw_bp bp 0 {cwire*cspread}
Cw_bn bn 0 {cwire*cspread}
Cw_th_lo th_lo 0 {cwire*cspread}
Cw_th_hi th_hi 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}
Cw_vc_lo vc_lo 0 {cwire*cspread}
Cw_vc_hi vc_hi 0 {cwire*cspread}
Cw_clamp_lo clamp_lo 0 {cwire*cspread}
Cw_clamp_hi clamp_hi 0 {cwire*cspread}
* the set-reset latches start from a defined state
.ic v(xvm.xlo.q)=0 v(xvm.xlo.qb)=0.7 v(xvm.xhi.q)=0 v(xvm.xhi.qb)=0.7
.else
vsup vdd 0 {vdd}
* stand-ins for cpbias's taps th_lo, th_hi: the offsets are the comparators' own, against a DC level
vthl th_lo 0 {thl*vdd}
vthh th_hi 0 {thh*vdd}
* one comparator pair a part: nominal (n) and 8 seeds (s1..s8); one decision a run at 10 ps
vck ck 0 pwl(0 0 10p 0 30p {vdd})
xbn nrn vdd 0 vcmon_bias
vnl cnl 0 {thl*vdd}
xnl th_lo cnl ck nrn onl vdd 0 vcmon_cmp
vnh cnh 0 {thh*vdd}
xnh cnh th_hi ck nrn onh vdd 0 vcmon_cmp
.nodeset v(xnl.q)=0 v(xnl.qb)=0.7 v(xnh.q)=0 v(xnh.qb)=0.7
xbs1 nrs1 vdd 0 vcmon_bias
vs1l cs1l 0 {thl*vdd}
xs1l th_lo cs1l ck nrs1 os1l vdd 0 vcmon_cmp
vs1h cs1h 0 {thh*vdd}
xs1h cs1h th_hi ck nrs1 os1h vdd 0 vcmon_cmp
.nodeset v(xs1l.q)=0 v(xs1l.qb)=0.7 v(xs1h.q)=0 v(xs1h.qb)=0.7
xbs2 nrs2 vdd 0 vcmon_bias
vs2l cs2l 0 {thl*vdd}
xs2l th_lo cs2l ck nrs2 os2l vdd 0 vcmon_cmp
vs2h cs2h 0 {thh*vdd}
xs2h cs2h th_hi ck nrs2 os2h vdd 0 vcmon_cmp
.nodeset v(xs2l.q)=0 v(xs2l.qb)=0.7 v(xs2h.q)=0 v(xs2h.qb)=0.7
xbs3 nrs3 vdd 0 vcmon_bias
vs3l cs3l 0 {thl*vdd}
xs3l th_lo cs3l ck nrs3 os3l vdd 0 vcmon_cmp
vs3h cs3h 0 {thh*vdd}
xs3h cs3h th_hi ck nrs3 os3h vdd 0 vcmon_cmp
.nodeset v(xs3l.q)=0 v(xs3l.qb)=0.7 v(xs3h.q)=0 v(xs3h.qb)=0.7
xbs4 nrs4 vdd 0 vcmon_bias
vs4l cs4l 0 {thl*vdd}
xs4l th_lo cs4l ck nrs4 os4l vdd 0 vcmon_cmp
vs4h cs4h 0 {thh*vdd}
xs4h cs4h th_hi ck nrs4 os4h vdd 0 vcmon_cmp
.nodeset v(xs4l.q)=0 v(xs4l.qb)=0.7 v(xs4h.q)=0 v(xs4h.qb)=0.7
xbs5 nrs5 vdd 0 vcmon_bias
vs5l cs5l 0 {thl*vdd}
xs5l th_lo cs5l ck nrs5 os5l vdd 0 vcmon_cmp
vs5h cs5h 0 {thh*vdd}
xs5h cs5h th_hi ck nrs5 os5h vdd 0 vcmon_cmp
.nodeset v(xs5l.q)=0 v(xs5l.qb)=0.7 v(xs5h.q)=0 v(xs5h.qb)=0.7
xbs6 nrs6 vdd 0 vcmon_bias
vs6l cs6l 0 {thl*vdd}
xs6l th_lo cs6l ck nrs6 os6l vdd 0 vcmon_cmp
vs6h cs6h 0 {thh*vdd}
xs6h cs6h th_hi ck nrs6 os6h vdd 0 vcmon_cmp
.nodeset v(xs6l.q)=0 v(xs6l.qb)=0.7 v(xs6h.q)=0 v(xs6h.qb)=0.7
xbs7 nrs7 vdd 0 vcmon_bias
vs7l cs7l 0 {thl*vdd}
xs7l th_lo cs7l ck nrs7 os7l vdd 0 vcmon_cmp
vs7h cs7h 0 {thh*vdd}
xs7h cs7h th_hi ck nrs7 os7h vdd 0 vcmon_cmp
.nodeset v(xs7l.q)=0 v(xs7l.qb)=0.7 v(xs7h.q)=0 v(xs7h.qb)=0.7
xbs8 nrs8 vdd 0 vcmon_bias
vs8l cs8l 0 {thl*vdd}
xs8l th_lo cs8l ck nrs8 os8l vdd 0 vcmon_cmp
vs8h cs8h 0 {thh*vdd}
xs8h cs8h th_hi ck nrs8 os8h vdd 0 vcmon_cmp
.nodeset v(xs8l.q)=0 v(xs8l.qb)=0.7 v(xs8h.q)=0 v(xs8h.qb)=0.7
* wire load
Cw_onl onl 0 {cwire*cspread}
Cw_onh onh 0 {cwire*cspread}
Cw_os1l os1l 0 {cwire*cspread}
Cw_os1h os1h 0 {cwire*cspread}
Cw_os2l os2l 0 {cwire*cspread}
Cw_os2h os2h 0 {cwire*cspread}
Cw_os3l os3l 0 {cwire*cspread}
Cw_os3h os3h 0 {cwire*cspread}
Cw_os4l os4l 0 {cwire*cspread}
Cw_os4h os4h 0 {cwire*cspread}
Cw_os5l os5l 0 {cwire*cspread}
Cw_os5h os5h 0 {cwire*cspread}
Cw_os6l os6l 0 {cwire*cspread}
Cw_os6h os6h 0 {cwire*cspread}
Cw_os7l os7l 0 {cwire*cspread}
Cw_os7h os7h 0 {cwire*cspread}
Cw_os8l os8l 0 {cwire*cspread}
Cw_os8h os8h 0 {cwire*cspread}
.endif

.control
* ---- part 1: decisions, clamp flags, kickback
* pass 1: the taps' levels at 9 ns and the first clk_logic edge after 2 ns (pass 2 is the same run up
* to te but for vcp's level, which does not reach the clock)
tran 1p 9.5n 0 2p uic
meas tran vd find v(vdd) at=9n
meas tran thlv find v(th_lo) at=9n
meas tran thhv find v(th_hi) at=9n
meas tran vflr find v(xcp.vflr) at=9n
meas tran vtop find v(xcp.vtop) at=9n
let a = thlv - 0.005
alterparam l0 = $&a
let a = thlv + 0.005
alterparam l1 = $&a
let a = thhv + 0.005
alterparam l3 = $&a
let a = thhv - 0.005
alterparam l4 = $&a
let a = vflr - 0.01
alterparam lfl = $&a
let a = vtop + 0.01
alterparam ltp = $&a
set vds = "$&vd"
let vh = 0.5*vd
set vh = "$&vh"
echo "th_lo_v = $&thlv"
echo "th_hi_v = $&thhv"
let tev = -1
meas tran tev when v(clk_logic)=$vh rise=1 td=2n
meas tran pl find v(nthl) at=0.5n
meas tran ph find v(nthh) at=0.5n
meas tran rg find v(nrg) at=0.5n
set pls = "$&pl"
set phs = "$&ph"
set rgs = "$&rg"
set tes = "$&tev"
if tev le 0
  echo "vcmon bench: no clk_logic edge in pass 1"
else
  alterparam te = $tes
  let tend = tev + 6*6.6667e-9 + 3.7e-9
  set tend = "$&tend"
  reset
  tran 1p $tend 0 2p uic
  let tek = vector(7)
  let k = 0
  while k < 7
    let tek[k] = $tes + k*6.6667e-9
    let k = k + 1
  end
  let tc0 = -1
  let w = tek[0] - 0.2e-9
  meas tran tc0 when v(clk_logic)=$vh rise=1 td=$&w
  let tcheck = abs(tc0 - tek[0]) lt 5e-11
* decisions: each output just before the next edge
  let w = tek[3] - 0.1e-9
  meas tran a1 find v(vc_lo) at=$&w
  meas tran a2 find v(vc_hi) at=$&w
  let w = tek[4] - 0.1e-9
  meas tran b1 find v(vc_lo) at=$&w
  meas tran b2 find v(vc_hi) at=$&w
  let w = tek[5] - 0.1e-9
  meas tran c1 find v(vc_lo) at=$&w
  meas tran c2 find v(vc_hi) at=$&w
  let w = tek[6] - 0.1e-9
  meas tran d1 find v(vc_lo) at=$&w
  meas tran d2 find v(vc_hi) at=$&w
  let w = tek[6] + 3.6e-9
  meas tran f1 find v(vc_lo) at=$&w
  meas tran f2 find v(vc_hi) at=$&w
  let ok = tcheck
  if (a1 < $vh) | (a2 > $vh) | (b1 > $vh) | (b2 > $vh) | (c1 > $vh) | (c2 < $vh)
    let ok = 0
  end
  if (d1 > $vh) | (d2 > $vh) | (f1 > $vh) | (f2 > $vh)
    let ok = 0
  end
  let decide_ok = ok
* delay from the rising clock edge to each output flip: lo at e3, hi at e4 and e5 (an edge before te
* may already have set lo)
  let dd = vector(3)
  let tv = 1
  let j = 0
  foreach c 3 4 5
    let w = tek[$c] - 0.2e-9
    let dl = -1
    if $c = 3
      meas tran dl trig v(clk_logic) val=$vh rise=1 td=$&w targ v(vc_lo) val=$vh cross=1 td=$&w
    else
      meas tran dl trig v(clk_logic) val=$vh rise=1 td=$&w targ v(vc_hi) val=$vh cross=1 td=$&w
    end
    if (dl le 0) | (dl gt 3e-9)
      let tv = 0
    end
    let dd[j] = dl
    let j = j + 1
  end
  let decide_ps = 1e12*vecmax(dd)
* clamp flags through vcmon: vcp below vc_floor from te + 0.3 ns, above vc_top from te + 2.3 ns
  let w = tek[0] + 2.2e-9
  meas tran f1 find v(clamp_lo) at=$&w
  meas tran f2 find v(clamp_hi) at=$&w
  let w = tek[0] + 4.2e-9
  meas tran f3 find v(clamp_lo) at=$&w
  meas tran f4 find v(clamp_hi) at=$&w
  let w = tek[1] - 0.2e-9
  meas tran f5 find v(clamp_lo) at=$&w
  meas tran f6 find v(clamp_hi) at=$&w
  let clamp_ok = 1
  if (f1 < 0.95*$vds) | (f2 > 0.05*$vds) | (f3 > 0.05*$vds) | (f4 < 0.95*$vds) | (f5 > 0.05*$vds) | (f6 > 0.05*$vds)
    let clamp_ok = 0
  end
* kickback: vcp floating on the loop capacitor, over a falling and a rising clock edge each
  let w0 = tek[4] + 1.7e-9
  let w1 = tek[5] + 3.3e-9
  meas tran k1 pp v(vcp) from=$&w0 to=$&w1
  let w0 = tek[5] + 5.2e-9
  let w1 = tek[6] + 3.6e-9
  meas tran k2 pp v(vcp) from=$&w0 to=$&w1
  let kick_hi_mv = 1e3*k1
  let kick_lo_mv = 1e3*k2
  let kick_mv = max(kick_lo_mv, kick_hi_mv)
  let w0 = tek[1]
  let w1 = tek[6]
  meas tran isup avg i(vdm) from=$&w0 to=$&w1
  if tv = 0
    echo "vcmon bench: an output flip was not found"
  else
    echo "decide_ok = $&decide_ok"
    echo "decide_ps = $&decide_ps"
  end
  echo "clamp_ok = $&clamp_ok"
  echo "kick_mv = $&kick_mv"
  echo "kick_lo_mv = $&kick_lo_mv"
  echo "kick_hi_mv = $&kick_hi_mv"
  let power_uw = -1e6*isup*$vds
  echo "power_uw = $&power_uw"
end
* ---- part 2: trip points of the nominal pair and of 8 mismatched parts
alterparam part=2
reset
* ---- generated by tools/vcmon_draws.py: do not edit by hand
* delvtrand (V), one draw a device (bench/mismatch.py): parallel parts share their device's draw
* m<k>: part k's draws, mismatch.draw(k, key); the bias (vbdevs), then the lo and hi comparators (vcdevs)
set vbdevs = ( nr )
set vcdevs = ( nip nin nt xsa.nt xsa.ni1 xsa.ni2 xsa.nc1 xsa.nc2 xsa.npc1 xsa.npc2 xsa.npr1 xsa.npr2 xsa.npr3 xsa.npr4 xis.np xis.nn xir.np xir.nn xn1.np1 xn1.np2 xn1.nn1 xn1.nn2 xn2.np1 xn2.np2 xn2.nn1 xn2.nn2 xb1.np xb1.nn xb2.np xb2.nn xd1.np xd1.nn )
set drawnote = "32 devices a comparator (32 device lines), 1 the bias (1)"
compose m1 values (-0.017627) (-0.022799) 0.005739 0.009586 0.004323 0.005471 0.006737 (-0.007620) (-0.007801) 0.014583 (-0.000800) 0.015264 (-0.003749) (-0.010657) 0.008086 (-0.011204) 0.012693 0.012515 (-0.002449) 0.009014 (-0.014010) 0.004373 0.025673 0.004791 (-0.015928) 0.005556 0.003071 (-0.009439) 0.000804 (-0.008178) (-0.005200) (-0.002219) (-0.017693) 0.009808 0.000994 0.033394 0.018448 0.026348 (-0.004659) (-0.006746) (-0.014440) 0.026020 (-0.004357) (-0.016277) (-0.009133) 0.009404 0.011310 (-0.006107) 0.011142 0.018438 0.007807 (-0.006744) (-0.012489) (-0.012529) (-0.012036) 0.015384 (-0.016204) (-0.006809) 0.025579 (-0.006607) 0.007547 0.015478 (-0.006928) 0.008703 (-0.000491)
compose m2 values 0.004045 (-0.004786) (-0.009125) 0.007694 0.000700 (-0.000925) 0.001780 (-0.008598) (-0.007095) (-0.008490) (-0.002747) 0.000078 (-0.000509) 0.014439 (-0.000146) 0.018276 0.002652 0.003657 0.008450 (-0.005935) (-0.010333) 0.017850 (-0.002271) 0.004207 (-0.005940) 0.026619 (-0.009675) 0.000342 0.005139 (-0.003263) 0.012769 (-0.011706) 0.003744 (-0.006080) (-0.005408) 0.015007 0.001961 (-0.013230) (-0.005773) (-0.015487) 0.007001 0.018370 (-0.006715) 0.002960 (-0.014707) (-0.012358) (-0.005617) 0.002076 0.005181 (-0.019876) 0.000132 0.005161 0.023456 (-0.015381) (-0.012293) (-0.003359) 0.006755 0.010483 (-0.004301) 0.005471 0.012410 (-0.003594) 0.002107 0.008477 0.017866
compose m3 values (-0.002333) (-0.006638) 0.002776 (-0.007483) 0.001030 (-0.017492) (-0.014633) 0.016524 0.007128 (-0.002731) (-0.016069) 0.008981 0.000997 0.006685 (-0.004788) (-0.002232) 0.006455 0.008332 (-0.002763) (-0.007969) (-0.011605) 0.003545 (-0.008825) (-0.002760) 0.008256 (-0.007629) 0.001733 (-0.001876) (-0.009029) 0.013743 (-0.004703) 0.003488 (-0.014440) 0.006875 0.007981 0.000687 (-0.005898) (-0.006875) (-0.004875) 0.000902 (-0.003415) 0.003717 0.011087 0.026633 (-0.011025) (-0.006221) 0.011176 (-0.006464) 0.007823 0.000949 0.008058 0.006669 (-0.000184) (-0.001735) 0.019601 0.002483 (-0.000153) (-0.005365) (-0.012523) 0.015816 (-0.025743) 0.004460 (-0.002041) (-0.015962) (-0.006725)
compose m4 values 0.001769 (-0.005093) 0.001712 (-0.000895) 0.000282 0.008529 (-0.006497) 0.009290 (-0.013259) 0.002889 0.012065 0.008330 0.001015 (-0.008771) 0.001393 0.002063 (-0.003675) 0.007054 0.008059 0.015047 (-0.008190) (-0.007623) (-0.002443) (-0.005219) (-0.002688) (-0.005403) 0.001206 (-0.015300) (-0.026699) (-0.016383) 0.014856 (-0.003751) 0.008578 0.002718 0.006770 0.026745 0.011881 (-0.012891) (-0.008108) (-0.013384) (-0.007872) 0.002681 (-0.004784) 0.001597 (-0.006703) (-0.016187) (-0.011322) 0.024361 (-0.013036) 0.013358 (-0.006300) (-0.012205) 0.015725 (-0.007889) (-0.001380) 0.015432 0.003773 (-0.021354) (-0.007355) 0.014599 0.003128 (-0.003489) (-0.005114) 0.007517 0.000903
compose m5 values (-0.000026) 0.001174 (-0.007505) (-0.004051) 0.007349 (-0.007390) 0.000726 0.003653 (-0.000469) (-0.007259) 0.014120 (-0.002520) 0.015514 (-0.004295) 0.004414 0.007660 (-0.009551) (-0.006255) (-0.005785) 0.001975 (-0.005230) 0.007783 0.010890 0.010378 0.009951 0.015495 (-0.003538) 0.007734 0.008210 (-0.006667) 0.015211 (-0.026768) 0.003334 (-0.006526) (-0.008621) (-0.006442) (-0.012839) 0.006938 0.016109 0.004543 0.021655 0.008939 (-0.011162) 0.004167 (-0.005661) 0.009331 0.003605 0.005920 0.002051 (-0.009456) (-0.008147) 0.022667 0.015409 0.014493 (-0.011894) (-0.004973) (-0.003665) (-0.000330) 0.005115 0.004716 (-0.012302) 0.001592 (-0.011634) 0.005618 (-0.000011)
compose m6 values 0.011866 0.019363 (-0.001878) 0.002267 0.019286 0.019402 (-0.011242) 0.000101 (-0.003167) 0.004865 (-0.001525) (-0.002466) (-0.012598) 0.002151 0.003502 0.009859 (-0.013635) 0.004229 (-0.010119) (-0.006357) (-0.001024) 0.014156 (-0.000027) 0.009415 0.015687 (-0.002377) 0.005122 (-0.015373) 0.001862 0.003472 (-0.014119) 0.000810 (-0.011322) 0.006944 0.012566 (-0.007876) (-0.011598) (-0.001785) 0.004962 0.008725 (-0.013945) 0.010567 (-0.016132) 0.003130 0.005136 0.002597 0.002462 (-0.007681) 0.002807 0.019158 (-0.014157) 0.003882 (-0.003998) (-0.001138) (-0.009145) (-0.018652) (-0.015453) (-0.003386) (-0.005701) 0.010391 (-0.002216) (-0.007664) 0.002600 0.002730 0.001945
compose m7 values (-0.004276) 0.004279 (-0.005151) 0.009787 0.001309 0.009742 0.027664 (-0.003685) (-0.012034) (-0.006798) 0.010825 (-0.019720) 0.003881 0.003784 0.019215 (-0.027636) (-0.008246) (-0.017957) (-0.010302) 0.008040 (-0.018733) 0.003353 (-0.000656) (-0.001940) 0.000932 0.016891 (-0.004223) 0.012842 0.005184 (-0.009177) (-0.014147) 0.008083 (-0.003340) 0.003875 0.017237 (-0.008940) (-0.015645) 0.000249 (-0.001508) 0.004623 (-0.008515) 0.012691 (-0.016087) 0.012802 0.007542 (-0.001880) (-0.007420) 0.006330 0.002243 (-0.004442) (-0.007295) (-0.014561) (-0.006118) (-0.012637) 0.001148 0.001106 0.019578 0.007852 (-0.006516) 0.006496 0.002486 (-0.001862) (-0.005634) (-0.010840) (-0.005203)
compose m8 values (-0.001226) 0.008688 (-0.000603) (-0.017696) 0.012175 0.014643 (-0.002221) (-0.011184) 0.005518 0.002328 (-0.011938) (-0.010373) (-0.007658) 0.002638 0.005963 0.000427 0.003983 (-0.000761) (-0.019969) (-0.014232) 0.025204 (-0.001281) 0.005279 (-0.001282) (-0.010212) 0.017104 (-0.005318) (-0.007681) (-0.003378) 0.002685 0.017860 (-0.004776) (-0.002274) 0.020626 0.000512 0.019595 0.007179 0.002646 0.012763 (-0.003131) 0.014764 (-0.002759) (-0.022604) 0.015699 0.003121 0.023922 0.005813 0.000464 0.007820 0.005163 0.021029 0.003068 0.002045 (-0.013124) (-0.001603) (-0.007255) (-0.012536) (-0.024813) 0.005176 0.004901 (-0.010198) 0.002952 0.002542 (-0.002586) 0.009802
* ---- end of the block generated by tools/vcmon_draws.py
* each draw set and read back: a vector of the wrong length or a device not in the netlist leaves no figure
let nb = $#vbdevs
let nc = $#vcdevs
let drawsok = 1
let k = 1
while k < 9
  let mv = m{$&k}
  if length(mv) <> nb + 2*nc
    let drawsok = 0
  else
    let j = 0
    foreach d $vbdevs
      let dv = mv[j]
      alter n.xbs{$&k}.{$d} delvtrand = $&dv
      let got = 1
      let got = @n.xbs{$&k}.{$d}[delvtrand]
      if abs(got - dv) > 1e-9
        let drawsok = 0
      end
      let j = j + 1
    end
    foreach c l h
      foreach d $vcdevs
        let dv = mv[j]
        alter n.xs{$&k}{$c}.{$d} delvtrand = $&dv
        let got = 1
        let got = @n.xs{$&k}{$c}.{$d}[delvtrand]
        if abs(got - dv) > 1e-9
          let drawsok = 0
        end
        let j = j + 1
      end
    end
  end
  let k = k + 1
end
set dok = "$&drawsok"
* binary search of each trip point: 12 halvings of +-192 mV about the threshold
setplot const
let span = 0.192
let vd = $vds
let thv = vector(18)
let i = 0
while i < 18
  if i < 9
    let thv[i] = $pls*vd
  else
    let thv[i] = $phs*vd
  end
  let i = i + 1
end
let lb = thv - span
let ub = thv + span
let md = thv
let it = 0
while it < 12
  let md = (lb + ub)/2
  let i = 0
  foreach c nl s1l s2l s3l s4l s5l s6l s7l s8l nh s1h s2h s3h s4h s5h s6h s7h s8h
    let m = md[i]
    alter v{$c} dc = $&m
    let i = i + 1
  end
  tran 1p 0.15n 0 2p
  let dq = vector(18)
  let i = 0
  foreach c nl s1l s2l s3l s4l s5l s6l s7l s8l nh s1h s2h s3h s4h s5h s6h s7h s8h
    let dq[i] = v(x{$c}.op)[length(time)-1] - v(x{$c}.on)[length(time)-1]
    let i = i + 1
  end
  set dqs = ( $&dq )
  setplot const
  destroy all
  let i = 0
  foreach q $dqs
    let up = 0
    if $q > 0
      let up = 1
    end
    if i > 8
      let up = 1 - up
    end
    if up > 0
      let lb[i] = md[i]
    else
      let ub[i] = md[i]
    end
    let i = i + 1
  end
  let it = it + 1
end
let off = 1e3*((lb + ub)/2 - thv)
* a trip point at the search's end lies beyond it
let inside = 1
if vecmax(abs(off)) > 1e3*span - 0.1
  let inside = 0
end
let offset_lo_mv = off[0]
let offset_hi_mv = off[9]
let offset_mv = max(abs(offset_lo_mv), abs(offset_hi_mv))
let sl = off[1,8]
let sh = off[10,17]
let offset_sigma_lo_mv = sqrt(mean((sl - mean(sl))^2)*8/7)
let offset_sigma_hi_mv = sqrt(mean((sh - mean(sh))^2)*8/7)
let offset_sigma_mv = max(offset_sigma_lo_mv, offset_sigma_hi_mv)
let guard_mv = 1e3*0.15*$rgs*vd
print sl sh
if inside = 0
  echo "vcmon bench: a trip point lies beyond the search's span"
end
if $dok <> 1
  echo "vcmon bench: a mismatch draw vector has the wrong length or names a device not in the netlist"
end
if inside = 1
  echo "offset_mv = $&offset_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
  echo "offset_hi_mv = $&offset_hi_mv"
end
if (inside = 1) & ($dok = 1)
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "offset_sigma_lo_mv = $&offset_sigma_lo_mv"
  echo "offset_sigma_hi_mv = $&offset_sigma_hi_mv"
end
echo "guard_mv = $&guard_mv"
echo "offset sigma: 8 fixed seeds (mismatch.draw 1 to 8), delvtrand 10 mV sigma one draw a device, parallel parts merged: $drawnote"
.endc
.end
