vcmon bench: decisions, threshold offset, offset sigma over 8 seeds, kickback
.param part=1
.param vcf=0.43 vct=0.60
.param thl={vcf+0.15*(vct-vcf)} thh={vct-0.15*(vct-vcf)}
.option method=gear abstol=1e-11 reltol=1e-4
vsup vdd 0 {vdd}
vcs ncs 0 {cspread}
vpl nthl 0 {thl}
vph nthh 0 {thh}
vrg nrg 0 {vct-vcf}
* stand-ins for cpbias's taps th_lo, th_hi
vthl th_lo 0 {thl*vdd}
vthh th_hi 0 {thh*vdd}
.if (part == 1)
* whole vcmon at 150 MHz: edges at 0.99n + k 6.667n; vcp -5, +5, -5 mV, then floating 2 mV past
vck ck 0 pulse(0 {vdd} 0.99n 20p 20p 3.3133n 6.6667n)
vsw sw 0 pwl(0 {vdd} 17.65n {vdd} 17.67n 0)
.model swi sw vt={0.5*vdd} vh=0.01 ron=1 roff=1e14
vs_lo src_lo 0 pwl(0 {thl*vdd-5m} 4.3n {thl*vdd-5m} 4.32n {thl*vdd+5m} 10.97n {thl*vdd+5m} 10.99n {thl*vdd-5m} 17.63n {thl*vdd-5m} 17.65n {thl*vdd+2m})
s_lo src_lo vcp_lo sw 0 swi
cp_lo vcp_lo 0 {160f*cspread}
vs_hi src_hi 0 pwl(0 {thh*vdd-5m} 4.3n {thh*vdd-5m} 4.32n {thh*vdd+5m} 10.97n {thh*vdd+5m} 10.99n {thh*vdd-5m} 17.63n {thh*vdd-5m} 17.65n {thh*vdd+2m})
s_hi src_hi vcp_hi sw 0 swi
cp_hi vcp_hi 0 {160f*cspread}
vfl fl 0 pwl(0 0 5n 0 5.02n {vdd} 15n {vdd} 15.02n 0)
vz z 0 0
x_lo vcp_lo th_lo th_hi fl z ck lo_lo hi_lo cl_lo z1 vdd 0 vcmon
x_hi vcp_hi th_lo th_hi z fl ck lo_hi hi_hi z2 cl_hi vdd 0 vcmon
clo_lo lo_lo 0 1f
chi_lo hi_lo 0 1f
clo_hi lo_hi 0 1f
chi_hi hi_hi 0 1f
ccl_lo cl_lo 0 1f
ccl_hi cl_hi 0 1f
cz1 z1 0 1f
cz2 z2 0 1f
* wire load
Cw_vcp_lo vcp_lo 0 {cwire*cspread}
Cw_vcp_hi vcp_hi 0 {cwire*cspread}
Cw_lo_lo lo_lo 0 {cwire*cspread}
Cw_hi_lo hi_lo 0 {cwire*cspread}
Cw_cl_lo cl_lo 0 {cwire*cspread}
Cw_z1 z1 0 {cwire*cspread}
Cw_lo_hi lo_hi 0 {cwire*cspread}
Cw_hi_hi hi_hi 0 {cwire*cspread}
Cw_cl_hi cl_hi 0 {cwire*cspread}
Cw_z2 z2 0 {cwire*cspread}
* the set-reset latches start from a defined state
.ic v(x_lo.xlo.q)=0 v(x_lo.xlo.qb)=0.7 v(x_lo.xhi.q)=0 v(x_lo.xhi.qb)=0.7
.ic v(x_hi.xlo.q)=0 v(x_hi.xlo.qb)=0.7 v(x_hi.xhi.q)=0 v(x_hi.xhi.qb)=0.7
.else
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
.tran 1p 26.5n 0 2p

.control
* ---- part 1: decisions, clamp flags, kickback
run
meas tran vd find v(vdd) at=0.5n
meas tran cs find v(ncs) at=0.5n
meas tran pl find v(nthl) at=0.5n
meas tran ph find v(nthh) at=0.5n
meas tran rg find v(nrg) at=0.5n
meas tran isup avg i(vsup) from=1n to=17.5n
let vh = 0.5*vd
let nok = 0
* expected levels after edges 1, 2, 3 (checked 0.1 ns before vcp moves)
let ok = 1
meas tran a1 find v(lo_lo) at=4.2n
meas tran a2 find v(hi_lo) at=4.2n
meas tran a3 find v(lo_hi) at=4.2n
meas tran a4 find v(hi_hi) at=4.2n
meas tran b1 find v(lo_lo) at=10.9n
meas tran b2 find v(hi_lo) at=10.9n
meas tran b3 find v(lo_hi) at=10.9n
meas tran b4 find v(hi_hi) at=10.9n
meas tran e1 find v(lo_lo) at=17.55n
meas tran e2 find v(hi_lo) at=17.55n
meas tran e3 find v(lo_hi) at=17.55n
meas tran e4 find v(hi_hi) at=17.55n
if (a1 < vh) | (a2 > vh) | (a3 > vh) | (a4 > vh)
  let ok = 0
end
if (b1 > vh) | (b2 > vh) | (b3 > vh) | (b4 < vh)
  let ok = 0
end
if (e1 < vh) | (e2 > vh) | (e3 > vh) | (e4 > vh)
  let ok = 0
end
let decide_ok = ok
* delay from each rising clock edge to the output flip
let tper = 6.6667e-9
let t0 = 0.99e-9
let dmax = 0
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
meas tran t1 when v(lo_lo)=vh cross=1
meas tran t2 when v(lo_lo)=vh cross=2
meas tran t3 when v(lo_lo)=vh cross=3
meas tran t4 when v(hi_hi)=vh cross=1
meas tran t5 when v(hi_hi)=vh cross=2
let tt = vector(5)
let tt[0] = t1
let tt[1] = t2
let tt[2] = t3
let tt[3] = t4
let tt[4] = t5
let tv = 1
if vecmin(tt) < 0
  let tv = 0
end
let dd = tt - t0 - tper*floor((tt - t0)/tper)
let decide_ps = 1e12*vecmax(dd)
* clamp flags: cl_lo of x_lo and cl_hi of x_hi high from 5 to 15 ns
meas tran f1 find v(cl_lo) at=4.5n
meas tran f2 find v(cl_lo) at=14.5n
meas tran f3 find v(cl_lo) at=17n
meas tran f4 find v(cl_hi) at=4.5n
meas tran f5 find v(cl_hi) at=14.5n
meas tran f6 find v(cl_hi) at=17n
meas tran f7 max v(z1) from=1n to=26n
meas tran f8 max v(z2) from=1n to=26n
let clamp_ok = 1
if (f1 > 0.05*vd) | (f2 < 0.95*vd) | (f3 > 0.05*vd) | (f4 > 0.05*vd) | (f5 < 0.95*vd) | (f6 > 0.05*vd) | (f7 > 0.05*vd) | (f8 > 0.05*vd)
  let clamp_ok = 0
end
* kickback: vcp floating on 160 fF from 17.67 ns, over edge 4 rising and falling
meas tran k1 max v(vcp_lo) from=18n to=26.4n
meas tran k2 min v(vcp_lo) from=18n to=26.4n
meas tran k3 max v(vcp_hi) from=18n to=26.4n
meas tran k4 min v(vcp_hi) from=18n to=26.4n
let kick_lo_mv = 1e3*(k1 - k2)
let kick_hi_mv = 1e3*(k3 - k4)
let kick_mv = max(kick_lo_mv, kick_hi_mv)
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
let power_uw = -1e6*isup*vd/2
echo "power_uw = $&power_uw"
set vds = "$&vd"
set pls = "$&pl"
set phs = "$&ph"
set rgs = "$&rg"
* ---- part 2: trip points of the nominal pair and of 8 mismatched parts
alterparam part=2
reset
* delvtrand draws (V), 10 mV sigma; part k from numpy default_rng(k): bias, then lo and hi comparators
compose mb1 values 0.00346
compose m1l values 0.00822 0.00330 (-0.01303) 0.00905 0.00446 (-0.00537) 0.00581 0.00365 0.00294 0.00028 0.00547 (-0.00736) (-0.00163) (-0.00482) 0.00599 0.00040 (-0.00292) (-0.00782) (-0.00257) 0.00008 (-0.00276) 0.01294 0.01007 (-0.02711) (-0.01889) (-0.00175) (-0.00422) 0.00214 0.00217 0.02118 (-0.01112) (-0.00378) 0.02043 0.00647 0.00663 (-0.00514) (-0.01648) 0.00167 0.00109 (-0.01227) (-0.00683) (-0.00072) (-0.00945) (-0.00098) 0.00095 0.00036 (-0.00506) 0.00594 0.00891 0.00321 (-0.00818) 0.00732 (-0.00501) 0.00879 (-0.01072) 0.00914 (-0.00020) (-0.01249) (-0.00314) 0.00054 0.00273 (-0.00982) (-0.01107) 0.00200 (-0.00467) 0.00236 0.00760 (-0.01649) 0.00254 0.01225 (-0.00298) (-0.00811) 0.00752 0.00253 0.00896 (-0.00345) (-0.01482) (-0.00110) (-0.00446) 0.00775 0.00194 (-0.01631) (-0.01195) 0.00884 0.00680 (-0.00640) (-0.00001) 0.00446 0.00468 0.00876 0.00256 (-0.00095) (-0.00259) 0.01056 (-0.02251) (-0.00139) 0.00033 (-0.01425) 0.00333 (-0.00651) 0.00862 (-0.00126) 0.00669 0.01219 0.00383 (-0.00876) (-0.01514) 0.01753 (-0.00111) (-0.00689) 0.00144 (-0.00191)
compose m1h values 0.00852 0.00034 0.00014 (-0.00715) 0.00470 (-0.01034) 0.00666 0.01524 (-0.01525) (-0.02466) 0.00617 0.02548 (-0.01001) (-0.01251) 0.00589 (-0.00841) (-0.00506) (-0.00348) 0.00532 (-0.00405) 0.00278 (-0.00177) (-0.00845) (-0.00320) (-0.00950) 0.00007 (-0.01124) (-0.01093) 0.01457 (-0.00053) (-0.00054) 0.00512 (-0.00421) (-0.00229) 0.00425 0.00282 (-0.01159) 0.00833 (-0.00590) (-0.01056) (-0.00900) (-0.00391) 0.01627 (-0.01176) 0.00160 (-0.02138) (-0.00002) 0.00900 (-0.00237) (-0.00629) 0.00232 0.00700 0.00664 0.01972 0.00209 (-0.00592) (-0.00126) (-0.00072) 0.00109 (-0.00030) 0.00174 (-0.01671) 0.00830 (-0.00575) (-0.01173) 0.00638 0.01317 0.00493 0.00161 (-0.00932) 0.02872 0.00880 (-0.01139) (-0.00780) 0.00087 (-0.01555) 0.00169 (-0.00459) 0.01226 0.00962 (-0.02711) 0.00042 (-0.01617) 0.01110 0.00168 0.00548 (-0.01065) 0.01828 0.02020 (-0.01065) 0.00373 (-0.00673) (-0.00024) (-0.01266) 0.01867 (-0.00969) (-0.00296) 0.00501 (-0.00648) (-0.00239) (-0.00564) (-0.00133) (-0.01171) (-0.00438) (-0.00207) (-0.00334) 0.00057 (-0.00293) 0.00753 (-0.00323) (-0.00137) (-0.00665)
compose mb2 values 0.00189
compose m2l values (-0.00523) (-0.00413) (-0.02441) 0.01800 0.01144 (-0.00325) 0.00774 0.00281 (-0.00554) 0.00978 (-0.00311) (-0.00329) (-0.00792) 0.00455 (-0.00099) 0.00545 (-0.00607) 0.00127 (-0.00892) 0.00841 0.00188 0.00331 0.00411 (-0.01011) 0.00783 0.02057 (-0.01638) (-0.01729) (-0.01505) 0.00841 0.00129 0.01078 0.00722 0.00211 0.00284 (-0.00170) 0.00868 (-0.01130) (-0.00422) 0.00243 0.01801 (-0.00764) (-0.01079) (-0.00563) 0.00969 (-0.00235) 0.01324 (-0.01873) 0.01129 0.01035 (-0.01419) 0.00154 0.01216 0.00088 0.01000 0.02375 0.00274 (-0.00280) (-0.00771) 0.00648 (-0.00197) (-0.00179) (-0.00105) 0.00650 (-0.01066) (-0.01530) (-0.02434) 0.01199 0.00074 0.01510 (-0.00009) (-0.00742) 0.00478 (-0.00077) (-0.01254) (-0.00885) 0.01767 0.00354 0.00416 (-0.00277) (-0.00690) 0.00892 (-0.00105) (-0.00759) (-0.00134) (-0.00906) 0.00190 0.01129 (-0.00836) 0.01429 (-0.00668) 0.00153 (-0.00836) (-0.00222) 0.00047 (-0.00435) (-0.00703) (-0.00678) (-0.00821) (-0.01570) (-0.00263) 0.00401 0.00908 0.00647 0.02457 0.00319 (-0.00456) 0.01872 (-0.01047) 0.00968 (-0.00955) 0.00354
compose m2h values (-0.01968) 0.00899 (-0.00158) (-0.00968) 0.01678 0.00765 0.00046 (-0.00745) (-0.00043) (-0.00164) 0.00725 0.00798 (-0.00668) (-0.00549) (-0.00532) (-0.01349) (-0.00592) (-0.00092) 0.00691 0.01320 (-0.00808) 0.00551 (-0.00444) 0.02075 (-0.00049) 0.00502 (-0.00936) (-0.00811) 0.00202 (-0.00384) 0.00353 (-0.01562) 0.00662 (-0.00899) 0.01722 (-0.00288) 0.01097 (-0.01395) 0.00429 (-0.00888) (-0.00487) 0.00025 (-0.00317) 0.00264 0.00748 0.00653 (-0.00087) (-0.01363) (-0.00805) (-0.00196) (-0.02122) 0.00752 (-0.00240) (-0.00251) 0.00948 0.00668 0.00221 (-0.01001) 0.00310 0.00346 (-0.00885) 0.01043 0.00508 (-0.01970) 0.00122 (-0.01265) 0.01136 0.00807 (-0.01104) (-0.00885) 0.00102 (-0.00239) 0.01525 0.00741 (-0.00282) 0.00577 (-0.02032) 0.00310 0.00866 (-0.00179) (-0.00710) 0.00566 0.01959 0.00205 (-0.01121) 0.01446 (-0.01879) 0.00503 (-0.00582) 0.00931 (-0.00849) 0.01324 0.00300 (-0.01727) (-0.01974) (-0.00316) 0.01294 0.00127 0.00067 (-0.00236) 0.00738 0.00377 0.00280 (-0.00985) 0.01188 0.01363 (-0.01301) 0.02301 0.00723 (-0.00488) (-0.01904) 0.00657
compose mb3 values 0.02041
compose m3l values (-0.02556) 0.00418 (-0.00568) (-0.00453) (-0.00216) (-0.02020) (-0.00232) (-0.00865) 0.03323 0.00226 (-0.00353) (-0.00281) (-0.00668) (-0.01055) (-0.00391) 0.00482 (-0.00239) 0.00958 (-0.00200) 0.00024 0.01546 0.00545 (-0.00505) (-0.00183) 0.00541 0.01935 (-0.00270) (-0.00244) 0.01002 (-0.00886) (-0.00292) 0.00883 0.00580 0.00092 0.00670 (-0.02828) 0.01021 (-0.00960) (-0.01669) 0.00276 0.00701 (-0.00445) (-0.01076) 0.00026 (-0.00053) 0.01406 0.00747 0.00194 0.01112 (-0.00206) (-0.00926) 0.00584 0.00583 (-0.00215) (-0.00783) 0.00229 (-0.02494) 0.00690 0.00491 (-0.01639) 0.00061 (-0.00964) 0.00757 (-0.02034) (-0.00914) 0.00710 0.01156 (-0.02158) (-0.00498) 0.00328 (-0.00609) 0.01591 (-0.01191) 0.00355 (-0.01048) 0.01406 (-0.00022) (-0.00372) (-0.01718) 0.01682 0.00753 0.00754 0.01138 0.00349 (-0.00639) (-0.00800) (-0.00800) 0.01370 (-0.01460) (-0.00596) (-0.00321) 0.00225 0.00575 (-0.01249) (-0.01730) (-0.00004) 0.01214 0.00757 0.00216 (-0.00317) 0.00293 (-0.00243) 0.00817 (-0.00794) 0.00134 (-0.00111) 0.00543 0.00225 0.02550 0.01499 0.01497 (-0.02040)
compose m3h values (-0.00340) (-0.00609) 0.00533 (-0.02279) 0.01174 0.01067 (-0.01302) (-0.00979) (-0.00801) 0.00043 0.00641 0.02048 (-0.00197) 0.00768 0.00155 0.01760 0.00742 0.01369 (-0.01078) (-0.00192) (-0.00814) 0.01505 0.00658 (-0.00305) (-0.00452) 0.00485 (-0.00701) (-0.00931) 0.00481 0.02463 (-0.00246) (-0.00556) (-0.01171) (-0.01335) 0.00525 0.00851 0.00009 0.00333 0.00116 0.00139 (-0.01526) (-0.00458) 0.00111 (-0.00783) (-0.00476) (-0.00819) (-0.00333) 0.00853 (-0.00407) (-0.00154) 0.00814 0.00645 0.01695 (-0.02090) 0.00857 (-0.00482) 0.00135 0.00838 0.01083 0.01039 0.00155 0.01610 (-0.00283) (-0.00141) 0.00799 (-0.00551) 0.02161 0.01019 0.02176 (-0.00027) (-0.00383) 0.00167 0.00735 (-0.00587) 0.00380 (-0.00017) 0.01616 (-0.00663) 0.01046 (-0.00644) (-0.00961) (-0.00710) (-0.01190) 0.00146 0.01031 0.00164 0.00624 0.01632 0.00270 0.00195 (-0.00275) (-0.01608) 0.00760 (-0.01756) 0.00653 (-0.00014) 0.01127 (-0.00068) (-0.00823) 0.00358 (-0.00560) (-0.00181) 0.00042 (-0.00135) (-0.00189) (-0.00832) (-0.00189) (-0.02138) (-0.00157) (-0.01198) 0.01120 0.01270
compose mb4 values (-0.00652)
compose m4l values (-0.00175) 0.01664 0.00659 (-0.01641) (-0.00005) (-0.00623) 0.00149 (-0.01608) 0.00242 0.00235 0.01576 0.00317 0.00511 (-0.01493) 0.02253 (-0.01916) 0.01102 (-0.00330) (-0.00881) (-0.00656) (-0.00672) 0.00380 (-0.00110) 0.01483 (-0.01830) (-0.00003) (-0.00892) 0.00776 (-0.02118) (-0.00344) 0.00210 (-0.01484) 0.00985 0.00179 0.01007 0.00959 (-0.00980) (-0.00798) (-0.00203) 0.00748 0.00851 (-0.00710) (-0.00607) (-0.00798) (-0.00584) (-0.00238) (-0.00132) 0.02058 (-0.00506) (-0.00289) 0.00459 (-0.00953) (-0.00369) 0.00013 0.00774 (-0.01316) 0.01371 (-0.00352) 0.00169 0.00847 0.00661 0.01059 0.00173 (-0.00020) 0.00316 (-0.00996) 0.01214 (-0.00775) (-0.01260) 0.02056 (-0.00136) (-0.01179) 0.01852 (-0.00330) 0.01062 (-0.00829) (-0.00249) (-0.01689) (-0.01909) (-0.00976) (-0.00078) 0.00798 0.02426 (-0.01032) 0.01009 (-0.00604) (-0.00153) (-0.01481) (-0.01479) (-0.00778) (-0.01193) (-0.00004) (-0.00703) 0.01251 0.00153 0.00165 0.01137 0.00518 (-0.00037) (-0.00091) (-0.00121) 0.01077 0.00783 0.00366 0.00799 (-0.00545) 0.00511 (-0.01412) 0.01347 0.00090 0.00183 0.00599
compose m4h values (-0.00010) (-0.00254) 0.01190 0.00116 (-0.00916) 0.00440 (-0.01705) 0.01656 (-0.00171) 0.00046 0.02258 0.02152 0.00116 0.00625 0.01090 0.01682 (-0.00131) 0.00135 0.01225 0.00270 0.00754 0.00610 (-0.01135) (-0.00859) (-0.02641) (-0.00260) 0.01339 (-0.01109) 0.01234 0.01000 (-0.00055) (-0.00008) 0.00083 (-0.00861) (-0.00282) (-0.00047) 0.00612 0.00792 (-0.00743) 0.00826 (-0.00778) (-0.00169) 0.00370 (-0.00023) (-0.00127) 0.00269 (-0.00553) (-0.00653) (-0.00204) 0.00961 (-0.00102) 0.01905 0.00214 (-0.02974) (-0.00440) 0.01665 0.00006 (-0.00438) (-0.00874) 0.01324 0.01003 0.00672 0.00428 0.01441 0.00821 (-0.01230) 0.00768 0.00170 (-0.00110) 0.00763 0.00028 (-0.02934) 0.01557 0.01038 (-0.00123) (-0.00372) 0.00227 (-0.01284) 0.00306 (-0.00230) (-0.00353) (-0.00923) (-0.00679) 0.01106 0.01335 0.00503 (-0.00046) (-0.00878) 0.00718 0.01611 (-0.01615) 0.01174 (-0.02166) (-0.00340) 0.00385 (-0.01365) (-0.01517) 0.00186 0.00877 (-0.00475) 0.01344 (-0.00780) 0.01754 0.00120 0.00235 0.00615 0.00321 0.01846 0.02206 0.00546 (-0.00166) (-0.01176)
compose mb5 values (-0.00802)
compose m5l values (-0.01324) (-0.00248) 0.00420 0.01136 0.00110 (-0.00553) (-0.00785) 0.00749 0.01635 0.00273 (-0.01233) (-0.00958) 0.01600 0.00203 (-0.01732) (-0.00084) (-0.01163) (-0.00629) (-0.00488) (-0.00713) 0.00553 (-0.00063) (-0.00589) 0.00410 0.00830 (-0.01643) (-0.00257) (-0.00981) (-0.00173) (-0.01289) 0.00021 (-0.00038) (-0.00304) (-0.01048) (-0.00396) (-0.01091) (-0.01355) 0.00225 (-0.01109) 0.01170 0.00717 (-0.01998) 0.00272 (-0.01102) 0.00033 0.00044 (-0.01988) (-0.00233) (-0.00256) 0.00962 (-0.01181) 0.00738 (-0.01099) (-0.00331) (-0.00840) 0.01449 0.00568 0.02432 0.00642 0.00845 0.00841 (-0.00607) (-0.00070) 0.01350 (-0.00397) 0.00189 (-0.00021) 0.00609 (-0.00365) (-0.00152) 0.00242 0.00103 (-0.00865) 0.00896 (-0.01298) (-0.01201) (-0.01282) 0.00967 (-0.00361) (-0.00971) (-0.01136) 0.00421 (-0.01055) (-0.01272) 0.00614 (-0.01197) (-0.00322) (-0.00007) (-0.00445) (-0.00054) 0.01339 (-0.00517) (-0.01259) (-0.01837) (-0.00205) (-0.00352) 0.00265 (-0.00464) (-0.00479) (-0.00721) (-0.00520) 0.00160 (-0.00380) 0.00100 0.01901 0.00479 (-0.01576) 0.01734 0.00348 (-0.00941) 0.00907 0.00018
compose m5h values (-0.00615) (-0.00634) (-0.00993) 0.00048 0.01069 (-0.00325) 0.00421 0.01876 (-0.01215) 0.00258 (-0.00306) (-0.01059) (-0.01026) (-0.00015) 0.00434 (-0.00532) 0.00054 0.00722 0.00297 0.00869 0.00461 0.00488 0.01827 0.00623 0.00129 0.00710 (-0.00919) (-0.00338) 0.00793 0.00631 0.01548 0.00010 (-0.01462) 0.01947 0.01093 (-0.01059) 0.01376 0.00032 (-0.01814) (-0.00420) (-0.00509) 0.01591 (-0.00792) (-0.00254) (-0.00277) (-0.00379) (-0.00914) 0.00219 0.01077 0.00624 (-0.00927) (-0.01150) 0.00119 (-0.00707) (-0.00630) (-0.01680) 0.01950 0.00917 (-0.00974) 0.00908 0.01342 (-0.02390) (-0.00549) (-0.00388) 0.00648 (-0.00121) (-0.00230) (-0.00058) 0.01853 0.02160 (-0.00525) (-0.00926) 0.02693 (-0.00980) (-0.00573) 0.00037 0.00483 0.01029 0.00391 (-0.00872) 0.00506 0.00250 0.01877 (-0.00015) (-0.01337) (-0.01045) 0.01450 (-0.00540) (-0.02104) (-0.00581) 0.00000 0.01189 (-0.01014) 0.00667 0.00795 (-0.00699) (-0.00188) 0.01769 0.01720 0.00856 0.00332 0.01138 (-0.00141) (-0.00095) (-0.00860) 0.00006 (-0.00082) 0.02774 (-0.00193) 0.01271 0.01320 (-0.00186)
compose mb6 values 0.01053
compose m6l values 0.01776 (-0.02553) (-0.00138) 0.01014 0.01352 0.00654 0.01497 0.00290 0.00551 0.00179 (-0.01074) (-0.00847) 0.00380 (-0.00580) 0.01272 0.01292 0.01799 (-0.00026) 0.01384 (-0.00906) (-0.00816) 0.00081 0.00281 (-0.01599) (-0.01731) 0.00355 (-0.00862) 0.01208 0.00395 0.00307 0.00208 0.00895 (-0.00153) 0.01086 (-0.00526) (-0.00225) (-0.00681) 0.00598 0.00036 (-0.00862) 0.02002 (-0.00364) (-0.00116) 0.00394 0.01748 (-0.00148) 0.00703 0.00099 (-0.01464) 0.00792 0.01021 (-0.00240) (-0.00015) (-0.01501) (-0.01523) (-0.00392) 0.00626 (-0.00470) 0.00292 0.00968 0.00096 0.00574 0.01448 (-0.01246) 0.00744 (-0.01885) 0.00432 0.00203 (-0.00543) (-0.01077) (-0.00062) (-0.00410) 0.00098 (-0.00908) 0.00546 (-0.01036) (-0.00304) (-0.00392) 0.01268 (-0.01496) (-0.00414) 0.01182 (-0.00658) (-0.01239) 0.00283 (-0.00290) 0.00835 (-0.00920) 0.00191 0.00666 0.01036 (-0.01106) 0.01424 (-0.00901) (-0.01513) (-0.00955) 0.00155 (-0.00322) 0.00440 0.00496 0.00318 (-0.00255) 0.01814 (-0.02216) (-0.01734) (-0.00507) (-0.01255) (-0.02556) (-0.00795) (-0.00749) (-0.02449) 0.00859
compose m6h values 0.01299 0.01234 (-0.00508) 0.00148 (-0.01121) 0.00206 (-0.00674) 0.00410 (-0.00343) 0.01034 0.00827 0.01239 (-0.01605) (-0.01820) 0.00405 (-0.00577) 0.00398 0.00299 0.00180 0.00919 0.00557 0.00472 (-0.00894) 0.01725 0.00127 0.01107 0.00327 0.01269 0.00154 0.00218 0.00138 (-0.00709) (-0.00572) (-0.00147) (-0.00117) (-0.00983) 0.02357 (-0.00981) (-0.00306) 0.02445 (-0.00660) 0.00766 0.00661 (-0.00208) (-0.01429) (-0.01553) (-0.00008) 0.00421 (-0.02156) 0.00153 (-0.00654) 0.00895 0.00176 (-0.00801) (-0.00424) 0.00048 0.01350 0.03051 0.00366 0.00130 0.00713 0.00046 0.00710 0.00469 0.00087 (-0.00706) 0.00250 0.00994 0.00168 0.01608 0.01037 (-0.00035) 0.01836 (-0.01026) 0.01271 0.01957 (-0.00151) 0.00002 0.01044 0.01539 0.00553 0.00355 0.01034 0.00378 (-0.01090) (-0.00069) 0.00104 (-0.01381) 0.00519 (-0.00623) 0.00861 (-0.01371) (-0.00794) (-0.01340) 0.01402 0.01392 0.01586 0.01593 0.01022 0.01012 (-0.01581) 0.00447 (-0.00382) (-0.00203) (-0.01110) 0.01432 0.00277 (-0.01368) 0.00626 0.00031 (-0.00945) (-0.00215)
compose mb7 values 0.00001
compose m7l values 0.00299 (-0.00274) (-0.00891) (-0.00455) (-0.00992) 0.00060 0.01340 (-0.00492) (-0.00620) 0.00490 0.00357 0.00105 (-0.00930) (-0.00029) 0.00695 (-0.01344) (-0.00458) (-0.01901) (-0.01290) (-0.01842) (-0.00235) (-0.01267) 0.00271 0.00157 (-0.00187) (-0.02517) (-0.00539) (-0.00049) 0.00113 (-0.01530) (-0.00478) (-0.00979) (-0.00809) 0.01061 (-0.00808) (-0.00033) 0.00884 (-0.00584) (-0.00112) 0.00110 0.00064 (-0.01225) 0.00076 0.01359 (-0.01547) 0.00859 0.00119 (-0.00641) 0.02000 0.00762 (-0.01199) 0.00075 0.00577 (-0.00189) 0.00683 (-0.00067) 0.00667 0.01439 (-0.00676) 0.00203 (-0.00463) 0.00127 (-0.01187) (-0.00579) (-0.00196) 0.00899 0.01145 (-0.01324) (-0.00795) 0.00647 (-0.01992) (-0.00463) (-0.00097) 0.01257 0.00689 (-0.00327) (-0.00369) (-0.00250) 0.01524 (-0.00428) (-0.00304) 0.00353 (-0.00121) (-0.00197) (-0.01114) (-0.00012) (-0.00444) 0.01166 0.00653 (-0.00024) 0.00668 (-0.00340) 0.01052 (-0.00005) 0.00583 (-0.01291) 0.00347 (-0.01688) (-0.02035) (-0.00304) (-0.00900) 0.00164 0.02245 (-0.00832) (-0.00624) 0.00205 0.00493 (-0.00176) (-0.00206) 0.00702 0.00520 (-0.01034)
compose m7h values (-0.00079) 0.00035 (-0.01054) 0.00260 (-0.00858) 0.00972 0.00193 0.00089 (-0.00591) (-0.00119) (-0.01998) (-0.01131) 0.00363 (-0.02129) 0.00847 (-0.01746) 0.00757 (-0.00845) 0.00779 0.00131 (-0.01537) 0.01249 0.01442 (-0.00066) (-0.00274) (-0.00160) (-0.00975) 0.01099 (-0.00543) (-0.00051) (-0.00793) (-0.00626) (-0.01278) 0.01257 (-0.00154) 0.00966 0.00013 (-0.00694) (-0.00327) (-0.00560) 0.00008 (-0.00375) (-0.00300) (-0.01379) (-0.00807) 0.01654 (-0.00671) (-0.01054) 0.00337 0.01407 (-0.01454) (-0.00209) (-0.00632) (-0.01761) 0.00735 (-0.00023) 0.00071 (-0.00752) 0.00455 (-0.00539) (-0.00143) (-0.01108) (-0.01216) 0.01336 (-0.00507) 0.00292 (-0.00034) (-0.00441) (-0.00508) 0.00630 (-0.00302) (-0.00151) 0.00022 0.01177 0.00681 0.00383 (-0.00564) (-0.01382) 0.00950 0.00966 (-0.00141) 0.00542 0.00781 0.00831 0.00921 (-0.00456) 0.01515 (-0.01247) 0.00862 0.00494 0.00874 0.01879 0.01484 (-0.01145) (-0.01689) 0.00817 (-0.01015) (-0.00012) 0.00840 (-0.01644) (-0.02110) 0.00259 0.00044 (-0.00246) 0.00039 (-0.00861) (-0.01513) (-0.00167) (-0.00972) (-0.01643) 0.00506 (-0.00061)
compose mb8 values (-0.01738)
compose m8l values (-0.01337) (-0.01361) (-0.00352) (-0.02313) (-0.00189) (-0.00957) 0.00894 0.00957 0.01392 0.00767 (-0.00053) 0.00860 0.01505 (-0.00654) 0.00610 (-0.00043) 0.01440 (-0.00837) (-0.00302) 0.00362 0.00258 (-0.01639) 0.00360 (-0.00118) (-0.00240) (-0.00155) 0.00219 (-0.01816) 0.01552 (-0.00861) (-0.02241) (-0.00082) 0.01457 (-0.00519) 0.01551 0.01557 (-0.00863) (-0.02465) (-0.01235) 0.01187 (-0.00817) (-0.01511) (-0.01338) 0.00000 (-0.00026) 0.00872 0.00989 (-0.00932) (-0.00157) (-0.01134) 0.00072 (-0.01151) (-0.01200) 0.02123 0.00032 0.00643 0.02538 0.00786 (-0.00114) 0.00055 (-0.00744) 0.01094 (-0.00330) 0.01763 (-0.00345) (-0.00354) (-0.00419) 0.00626 0.00187 0.01371 (-0.00553) 0.00290 0.01938 (-0.00240) 0.00533 0.01572 0.00553 (-0.00635) (-0.02062) 0.02393 0.00430 0.01261 (-0.00476) 0.01818 0.00520 0.00050 (-0.00902) 0.00368 (-0.00487) (-0.00223) (-0.01623) (-0.00491) 0.00160 (-0.01251) 0.00074 0.00663 (-0.00307) (-0.00621) (-0.00620) 0.00941 (-0.01535) (-0.00300) (-0.00419) 0.00144 (-0.00070) (-0.01108) 0.02040 0.00178 (-0.01342) (-0.00891) 0.00098 0.00613
compose m8h values (-0.01342) 0.00711 (-0.01373) (-0.00794) 0.00853 0.01701 (-0.00085) (-0.00310) 0.01268 (-0.01072) 0.00278 0.00233 0.01009 0.00299 (-0.00266) 0.00615 (-0.01127) 0.00814 (-0.00673) (-0.00910) (-0.00368) 0.00046 0.00711 (-0.00213) 0.00736 0.00975 (-0.00106) (-0.00982) 0.00920 0.00275 (-0.02115) (-0.00988) 0.00143 (-0.01372) (-0.00681) (-0.01713) 0.00402 0.00242 0.00176 0.01447 (-0.00353) (-0.00289) 0.02020 (-0.01301) 0.00729 (-0.01315) 0.00236 0.02116 0.00271 (-0.00772) 0.02384 (-0.00544) (-0.00206) 0.00304 (-0.01343) 0.01115 0.01619 0.00759 0.00330 (-0.00149) 0.00887 (-0.03150) (-0.00125) 0.00256 (-0.01986) 0.00426 (-0.00128) (-0.00035) 0.00101 0.00575 0.00458 (-0.01037) (-0.00117) (-0.00182) 0.00038 (-0.00591) 0.00970 0.01305 0.01522 0.01906 0.01493 (-0.00460) (-0.00614) (-0.00398) 0.00558 (-0.00130) 0.00991 0.01650 (-0.00430) 0.00980 (-0.00393) (-0.01266) (-0.01269) (-0.00319) (-0.01899) 0.00499 0.01511 (-0.01165) (-0.00334) 0.01544 0.00347 0.00196 (-0.00262) 0.01019 0.00329 (-0.01084) (-0.02432) (-0.02682) 0.00658 (-0.00266) 0.01448 0.00510
let drawsok = 1
let k = 1
while k < 9
  let dv = mb{$&k}
  alter n.xbs{$&k}.nr delvtrand = $&dv
  foreach c l h
    let mv = m{$&k}{$c}
    if length(mv) <> 112
      let drawsok = 0
    end
    let j = 0
    foreach u xip1 xip2 xip3 xip4 xip5 xin1 xin2 xin3 xin4 xin5
      foreach n n1 n2 n3 n4 n5 n6 n7 n8
        let dv = mv[j]
        alter n.xs{$&k}{$c}.{$u}.{$n} delvtrand = $&dv
        let j = j + 1
      end
    end
    foreach d nt xsa.nt xsa.ni1a xsa.ni1b xsa.ni2a xsa.ni2b xsa.nc1 xsa.nc2 xsa.npc1 xsa.npc2 xsa.npr1 xsa.npr2 xsa.npr3 xsa.npr4 xis.np xis.nn xir.np xir.nn xn1.np1 xn1.np2 xn1.nn1 xn1.nn2 xn2.np1 xn2.np2 xn2.nn1 xn2.nn2 xb1.np xb1.nn xb2.np xb2.nn xd1.np xd1.nn
      let dv = mv[j]
      alter n.xs{$&k}{$c}.{$d} delvtrand = $&dv
      let j = j + 1
    end
  end
  let k = k + 1
end
set dok = "$&drawsok"
* binary search of each trip point: 9 halvings of +-24 mV about the threshold
setplot const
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
let lb = thv - 0.024
let ub = thv + 0.024
let md = thv
let it = 0
while it < 9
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
echo "offset_mv = $&offset_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
if $dok = 1
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "offset_sigma_lo_mv = $&offset_sigma_lo_mv"
  echo "offset_sigma_hi_mv = $&offset_sigma_hi_mv"
else
  echo "vcmon bench: a mismatch draw vector has the wrong length"
end
echo "guard_mv = $&guard_mv"
echo "offset sigma: 8 fixed seeds (numpy default_rng 1 to 8), delvtrand 10 mV sigma on every device of a comparator pair and its bias"
.endc
.end
