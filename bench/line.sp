Haktap line bench: band coverage, tuning, line gain, duty at p0, drift
.include $ROOT/circuit/haktap_core.sp
.param vc0=0.3 vc1=0.3 vc2=0.3 vc3=0.3 bb0=0 bb1=0 bb2=0 bb3=0 hper=250p ckon=1 tset=2n tclp=0 bph=0.35 bnh=0.3 lad=0
vdd vdd 0 {vdd}
Btmon tmon 0 v=temper
* lanes' clock: 300 Ohm driver, 15 ps edges
vck ckd 0 pulse(0 {vdd*ckon} {tset+10p} 15p 15p {hper/2-15p} {hper})
Rck ckd ckin 300
Cw_ckin ckin 0 {cwire*cspread}
xdiv2 ckin vdd q qb vdd 0 div2
xbq 0 vdd q qbuf BUFx2_ASAP7_75t_R
xbqb 0 vdd qb qbbuf BUFx2_ASAP7_75t_R
Cqbuf qbuf 0 0.5f
Cqbbuf qbbuf 0 0.5f
Cw_q q 0 {cwire*cspread}
Cw_qb qb 0 {cwire*cspread}
Cw_qbuf qbuf 0 {cwire*cspread}
Cw_qbbuf qbbuf 0 {cwire*cspread}
* phase buffer input stage
.subckt phin in vdd vss
Nn1 n1 in vss vss nmos_slvt l=20n nfin=2
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=3
C2 n1 vss {1.0e-15*cspread}
Cw n1 vss {cwire*cspread}
.ends phin
* one line as in the core
.subckt bline q qb b0 b1 b2 vcp t0p t0n vdd vss vcv=0.3 bb=0
xcp vss vdd vss vdd vdd vss b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss cpbias
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd vss dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd vss dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd vss dcell
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd vss dcell
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd vss dcell
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd vss dcell
xl4 t3p t3n t4p t4n bp bn b0 b1 b2 vdd vss dcell
xl5 t4p t4n t5p t5n bp bn b0 b1 b2 vdd vss dcell
xl6 t5p t5n t6p t6n bp bn b0 b1 b2 vdd vss dcell
xl7 t6p t6n t7p t7n bp bn b0 b1 b2 vdd vss dcell
xt8 t7p t7n t8p t8n bp bn b0 b1 b2 vdd vss dcell
xt9 t8p t8n t9p t9n bp bn b0 b1 b2 vdd vss dcell
xdl t9p t9n dlp dln bp bn b0 b1 b2 vdd vss dcell
Cdlp dlp vss {2.0e-15*cspread}
Cdln dln vss {2.0e-15*cspread}
xph1p t1p vdd vss phin
xph1n t1n vdd vss phin
xph2p t2p vdd vss phin
xph2n t2n vdd vss phin
xph3p t3p vdd vss phin
xph3n t3n vdd vss phin
xph4p t4p vdd vss phin
xph4n t4n vdd vss phin
xph5p t5p vdd vss phin
xph5n t5n vdd vss phin
xph6p t6p vdd vss phin
xph6n t6n vdd vss phin
xph7p t7p vdd vss phin
xph7n t7n vdd vss phin
xph8p t8p vdd vss phin
xph8n t8n vdd vss phin
xph9p t9p vdd vss phin
xph9n t9n vdd vss phin
Cw_w1p w1p vss {cwire*cspread}
Cw_w1n w1n vss {cwire*cspread}
Cw_w2p w2p vss {cwire*cspread}
Cw_w2n w2n vss {cwire*cspread}
Cw_t1p t1p vss {cwire*cspread}
Cw_t1n t1n vss {cwire*cspread}
Cw_t2p t2p vss {cwire*cspread}
Cw_t2n t2n vss {cwire*cspread}
Cw_t3p t3p vss {cwire*cspread}
Cw_t3n t3n vss {cwire*cspread}
Cw_t4p t4p vss {cwire*cspread}
Cw_t4n t4n vss {cwire*cspread}
Cw_t5p t5p vss {cwire*cspread}
Cw_t5n t5n vss {cwire*cspread}
Cw_t6p t6p vss {cwire*cspread}
Cw_t6n t6n vss {cwire*cspread}
Cw_t7p t7p vss {cwire*cspread}
Cw_t7n t7n vss {cwire*cspread}
Cw_t8p t8p vss {cwire*cspread}
Cw_t8n t8n vss {cwire*cspread}
Cw_t9p t9p vss {cwire*cspread}
Cw_t9n t9n vss {cwire*cspread}
Cw_dlp dlp vss {cwire*cspread}
Cw_dln dln vss {cwire*cspread}
Cw_bp bp vss {cwire*cspread}
Cw_bn bn vss {cwire*cspread}
Cw_vcp vcp vss {cwire*cspread}
Cw_thlo th_lo vss {cwire*cspread}
Cw_thhi th_hi vss {cwire*cspread}
Cw_cllo cl_lo vss {cwire*cspread}
Cw_clhi cl_hi vss {cwire*cspread}
* bp, bn held at the first run's settled values until tclp: a uic start kicks them by 0.1 V
Bhp bp vss i=(time<{tclp})*1e-3*(v(bp)-{bph})
Bhn bn vss i=(time<{tclp})*1e-3*(v(bn)-{bnh})
* cpbias start near its settled state (ss 0 C fit over Vc)
.ic v(bp)={0.357-0.92*(vcv-0.29)} v(bn)={0.287+0.7*(vcv-0.29)} v(xcp.x)={vcv} v(xcp.z)={vcv}
.ic v(xcp.vbnp)={vcv+0.036+0.65*(vcv-0.29)} v(xcp.vbnn)={vcv-0.033-0.6*(vcv-0.29)} v(xcp.og)={0.29-0.55*(vcv-0.29)}
.ic v(xcp.ogz)={0.29-0.55*(vcv-0.29)} v(xcp.od)={0.29-0.55*(vcv-0.29)} v(xcp.ot)={0.053+0.5*(vcv-0.29)}
.ic v(xcp.vtop)={0.604*vdd} v(xcp.vflr)={0.436*vdd} v(th_hi)={0.579*vdd} v(th_lo)={0.461*vdd}
.ic v(xcp.rstb)={vdd} v(xcp.upgb)={vdd} v(xcp.dngb)={vdd} v(xcp.ovub)={vdd} v(xcp.ovdb)={vdd} v(xcp.ga1)={vdd}
.ic v(xcp.gc1)={vdd} v(xcp.ge1)={vdd} v(xcp.gg1)={vdd} v(xcp.ncllo)={vdd} v(xcp.nclhi)={vdd}
.ic v(xcp.b0b)={vdd*(1-floor(bb/1)+2*floor(bb/2))} v(xcp.b1b)={vdd*(1-floor(bb/2)+2*floor(bb/4))} v(xcp.b2b)={vdd*(1-floor(bb/4)+2*floor(bb/8))}
* start state: every p side low, n side high, starve nodes charged
.ic v(w1p)=0 v(w1n)={vdd} v(w2p)=0 v(w2n)={vdd} v(t1p)=0 v(t1n)={vdd} v(t2p)=0 v(t2n)={vdd} v(t3p)=0 v(t3n)={vdd} v(t4p)=0 v(t4n)={vdd}
.ic v(t5p)=0 v(t5n)={vdd} v(t6p)=0 v(t6n)={vdd} v(t7p)=0 v(t7n)={vdd} v(t8p)=0 v(t8n)={vdd} v(t9p)=0 v(t9n)={vdd} v(dlp)=0 v(dln)={vdd}
.ic v(xws1.sp)={vdd} v(xws2.sp)={vdd} v(xl0.sp)={vdd} v(xl1.sp)={vdd} v(xl2.sp)={vdd} v(xl3.sp)={vdd} v(xl4.sp)={vdd}
.ic v(xl5.sp)={vdd} v(xl6.sp)={vdd} v(xl7.sp)={vdd} v(xt8.sp)={vdd} v(xt9.sp)={vdd} v(xdl.sp)={vdd}
.ic v(xph1p.n1)={vdd} v(xph2p.n1)={vdd} v(xph3p.n1)={vdd} v(xph4p.n1)={vdd} v(xph5p.n1)={vdd} v(xph6p.n1)={vdd} v(xph7p.n1)={vdd} v(xph8p.n1)={vdd} v(xph9p.n1)={vdd}
.ends bline
* four lines; line 1 drives p0 and p8
* Vc: the point's, or in the first run the ladder's own floor (line 0), middle (1) and top (2, 3)
Bvc0 vc0 0 v={vc0}+{lad}*(v(x0.xcp.vflr)-{vc0})
vb00 b00 0 {vdd*(floor(bb0/1)-2*floor(bb0/2))}
vb01 b01 0 {vdd*(floor(bb0/2)-2*floor(bb0/4))}
vb02 b02 0 {vdd*(floor(bb0/4)-2*floor(bb0/8))}
x0 q qb b00 b01 b02 vc0 t0p0 t0n0 vdd 0 bline vcv={vc0} bb={bb0}
Cw_t0p0 t0p0 0 {cwire*cspread}
Cw_t0n0 t0n0 0 {cwire*cspread}
xph0p0 t0p0 vdd 0 phin
xph0n0 t0n0 vdd 0 phin
Bvc1 vc1 0 v={vc1}+{lad}*((v(x1.xcp.vflr)+v(x1.xcp.vtop))/2-{vc1})
vb10 b10 0 {vdd*(floor(bb1/1)-2*floor(bb1/2))}
vb11 b11 0 {vdd*(floor(bb1/2)-2*floor(bb1/4))}
vb12 b12 0 {vdd*(floor(bb1/4)-2*floor(bb1/8))}
x1 q qb b10 b11 b12 vc1 t0p1 t0n1 vdd 0 bline vcv={vc1} bb={bb1}
Cw_t0p1 t0p1 0 {cwire*cspread}
Cw_t0n1 t0n1 0 {cwire*cspread}
xpb0p t0p1 p0 vdd 0 phbuf
xpb0n t0n1 p8 vdd 0 phbuf
Cp0 p0 0 {cphase}
Cp8 p8 0 {cphase}
Cw_p0 p0 0 {cwire*cspread}
Cw_p8 p8 0 {cwire*cspread}
Bvc2 vc2 0 v={vc2}+{lad}*(v(x2.xcp.vtop)-{vc2})
vb20 b20 0 {vdd*(floor(bb2/1)-2*floor(bb2/2))}
vb21 b21 0 {vdd*(floor(bb2/2)-2*floor(bb2/4))}
vb22 b22 0 {vdd*(floor(bb2/4)-2*floor(bb2/8))}
x2 q qb b20 b21 b22 vc2 t0p2 t0n2 vdd 0 bline vcv={vc2} bb={bb2}
Cw_t0p2 t0p2 0 {cwire*cspread}
Cw_t0n2 t0n2 0 {cwire*cspread}
xph0p2 t0p2 vdd 0 phin
xph0n2 t0n2 vdd 0 phin
Bvc3 vc3 0 v={vc3}+{lad}*(v(x3.xcp.vtop)-{vc3})
vb30 b30 0 {vdd*(floor(bb3/1)-2*floor(bb3/2))}
vb31 b31 0 {vdd*(floor(bb3/2)-2*floor(bb3/4))}
vb32 b32 0 {vdd*(floor(bb3/4)-2*floor(bb3/8))}
x3 q qb b30 b31 b32 vc3 t0p3 t0n3 vdd 0 bline vcv={vc3} bb={bb3}
Cw_t0p3 t0p3 0 {cwire*cspread}
Cw_t0n3 t0n3 0 {cwire*cspread}
xph0p3 t0p3 vdd 0 phin
xph0n3 t0n3 vdd 0 phin
* start state: q low; vdd too, so capacitors to vdd start uncharged
.ic v(vdd)={vdd}
.ic v(t0p0)=0 v(t0n0)={vdd} v(t0p1)=0 v(t0n1)={vdd} v(t0p2)=0 v(t0n2)={vdd} v(t0p3)=0 v(t0n3)={vdd}
.ic v(xph0p0.n1)={vdd} v(xph0p2.n1)={vdd} v(xph0p3.n1)={vdd} v(xpb0p.n1)={vdd} v(xpb0p.n3)={vdd} v(p8)={vdd} v(xpb0n.n2)={vdd}
.ic v(q)=0 v(qb)={vdd}
* div2 settled, clock low, q to rise at the clock's first edge: latches, parity divider, enable, stacks
.ic v(xdiv2.ck0)={vdd} v(xdiv2.ckx)={vdd} v(xdiv2.c1)={vdd} v(xdiv2.pc1)={vdd} v(xdiv2.pc2)=0 v(xdiv2.m)={vdd} v(xdiv2.mb)=0 v(xdiv2.s)=0 v(xdiv2.sb)={vdd} v(xdiv2.d)={vdd} v(xdiv2.db)=0 v(xdiv2.psb)={vdd} v(xdiv2.ps)=0 v(xdiv2.pm)={vdd} v(xdiv2.pmb)=0 v(xdiv2.xd)={vdd} v(xdiv2.xdb)=0 v(xdiv2.xdo)=0 v(xdiv2.xdbo)={vdd} v(xdiv2.er)={vdd} v(xdiv2.erb)=0 v(xdiv2.ea)=0 v(xdiv2.eab)={vdd}
.ic v(xdiv2.ae1)=0 v(xdiv2.ae3)={vdd} v(xdiv2.ae4)={vdd} v(xdiv2.ae6)={vdd} v(xdiv2.am1)=0 v(xdiv2.am2)={vdd} v(xdiv2.am3)={vdd} v(xdiv2.am4)={vdd} v(xdiv2.ap1)=0 v(xdiv2.ap2)={vdd} v(xdiv2.ap3)={vdd} v(xdiv2.ap4)={vdd} v(xdiv2.ap5)={vdd} v(xdiv2.ap6)={vdd} v(xdiv2.ap7)={vdd} v(xdiv2.ap8)=0 v(xdiv2.as1)={vdd} v(xdiv2.as2)={vdd} v(xdiv2.as3)={vdd} v(xdiv2.as4)=0
.ic v(xdiv2.be1)=0 v(xdiv2.be3)=0 v(xdiv2.be4)=0 v(xdiv2.be6)={vdd} v(xdiv2.bm1)=0 v(xdiv2.bm2)={vdd} v(xdiv2.bm3)=0 v(xdiv2.bm4)=0 v(xdiv2.bp1)=0 v(xdiv2.bp2)={vdd} v(xdiv2.bp3)=0 v(xdiv2.bp4)=0 v(xdiv2.bp5)=0 v(xdiv2.bp6)=0 v(xdiv2.bp7)={vdd} v(xdiv2.bp8)=0 v(xdiv2.bs1)=0 v(xdiv2.bs2)=0 v(xdiv2.bs3)={vdd} v(xdiv2.bs4)=0
* gear: trap rings at div2's stiff clock input and aborts; cshunt 10 aF a node; 2 ps steps at 2.4 GHz
* and the middle (4 ps there: aborts at ff 0 C, band 0 top 0.9 % long); no operating point (it fails
* at ss 0 C): each run starts with uic
.option method=gear klu cshunt=1e-17
.control
* bias held to tclamp; clock from thold, q's first edge with the clock's
set tclamp = 0.3e-9
set thold = 0.3e-9
* ladder levels, supply, temperature and the settled bias at the floor, middle and top of Vc:
* a short run, clock stopped, each line's Vc on its own ladder
alterparam ckon = 0
alterparam lad = 1
reset
tran 20p 2n 0 10p uic
let nb = length(time) - 1
let vtop = v(x0.xcp.vtop)[nb]
let vflr = v(x0.xcp.vflr)[nb]
meas tran vt1 find v(x0.xcp.vtop) at=1.5n
let dvt = abs(vtop - vt1)*1e3
echo "ladder_settle last_500ps_mv=$&dvt"
meas tran bnl find v(x0.bn) at=1.5n
let dbn = abs(v(x0.bn)[nb] - bnl)*1e3
echo "bias_run last_500ps_mv=$&dbn"
let tnow = v(tmon)[0]
let vsup = v(vdd)[0]
echo "vc_top_v = $&vtop"
echo "vc_floor_v = $&vflr"
set vtop = "$&vtop"
set vflr = "$&vflr"
set vsup = "$&vsup"
set tnow = "$&tnow"
foreach s 0 1 2
  let b = v(x{$s}.bp)[nb]
  set bpv{$s} = "$&b"
  let b = v(x{$s}.bn)[nb]
  set bnv{$s} = "$&b"
end
alterparam lad = 0
set tother = 105
set nrun = 5
set bpv3 = 0.35
set bnv3 = 0.3
* drift at the other temperature: once a corner, in the 105 C run, with its bias at the top
if tnow > 50
  set tother = 0
  set nrun = 6
  alterparam vc3 = $vtop
  reset
  option temp = 0
  tran 20p 2n 0 10p uic
  let nb = length(time) - 1
  let b = v(x3.bp)[nb]
  set bpv3 = "$&b"
  let b = v(x3.bn)[nb]
  set bnv3 = "$&b"
end
echo "bias bp $bpv0 $bpv1 $bpv2 $bpv3 bn $bnv0 $bnv1 $bnv2 $bnv3"
let th0 = $thold
let th1 = $thold + 0.04e-9
set th0 = "$&th0"
set th1 = "$&th1"
alterparam ckon = 1
alterparam tclp = $tclamp
alterparam tset = $thold
setplot const
compose bpv values $bpv0 $bpv1 $bpv2 $bpv3
compose bnv values $bnv0 $bnv1 $bnv2 $bnv3
* dt[3*band + point]: floor, middle, top; dm: other temperature
let dt = vector(24)*0 - 2
let dm = vector(8)*0 - 2
let duty = -1
let dwid = -1
* six runs: point, reference, window after the clock starts, other temperature, step; band of each line
compose rpt values 0 0 2 2 1 2
compose rfr values 1.6e9 2.0e9 2.4e9 2.0e9 2.0e9 2.4e9
compose rst values 2.5e-9 1.85e-9 1.3e-9 1.55e-9 1.8e-9 1.3e-9
* longest delay of each run over band 7's floor (ss, tt, ff at 0 and 105 C, with 5 % room)
compose rk values 1 0.76 0.46 0.63 0.75 0.46
let d7 = 0
compose rot values 0 0 0 0 0 1
compose rmx values 4e-12 4e-12 2e-12 4e-12 2e-12 2e-12
compose rbd values 4 5 6 7 0 1 2 3 0 1 2 3 4 5 6 7 0 3 5 7 0 1 2 3
let r = 0
repeat $nrun
  setplot const
  set r = "$&r"
  let pt = rpt[$r]
  let vc = $vflr + ($vtop - $vflr)*pt/2
  let hp = 0.5/rfr[$r]
  let per = 1/rfr[$r]
  let mxs = rmx[$r]
  * window after the clock: q's first edge, a period to tap 0's second edge, 11 cells, the swing
  * check; the third edge at p0 for the duty. Fixed (set for ss 0 C) until band 7's floor is in
  let win = rst[$r]
  if d7 > 0
    let dp = rk[$r]*d7*1e-12
    let win = min(win, 0.1e-9 + 1.4*per + 1.4*dp)
    if $r = 4
      let win = max(win, 0.15e-9 + 2*per + 0.5*dp)
    end
  end
  let stp = $thold + win
  set pt = "$&pt"
  set vc = "$&vc"
  set hp = "$&hp"
  set per = "$&per"
  set stp = "$&stp"
  set mxs = "$&mxs"
  foreach s 0 1 2 3
    let bb = const.rbd[4*$r + $s]
    alterparam vc{$s} = $vc
    alterparam bb{$s} = $&bb
  end
  alterparam hper = $hp
  set tr = $tnow
  if const.rot[$r] > 0
    set tr = $tother
  end
  let ix = pt
  if const.rot[$r] > 0
    let ix = 3
  end
  set ix = "$&ix"
  let bh = bpv[$ix]
  alterparam bph = $&bh
  let bh = bnv[$ix]
  alterparam bnh = $&bh
  reset
  option temp = $tr
  tran 1p $stp 0 $mxs uic
  * bias after the hold, up to q's first edge
  foreach s 0 1 2 3
    let bs1 = 0
    let bs0 = 0
    meas tran bs1 find v(x{$s}.bn) at=$th1
    meas tran bs0 find v(x{$s}.bn) at=$th0
    let dbn = abs(bs1 - bs0)*1e3
    echo "bias_settle line=$s bn=$&bs1 first_40ps_mv=$&dbn"
  end
  foreach s 0 1 2 3
    let bb = const.rbd[4*$r + $s]
    set bb = "$&bb"
    let ok = 1
    let ta = 0
    meas tran ta when v(t0p{$s})=v(t0n{$s}) rise=2 from=$thold
    if ta <= 0
      let ok = 0
    end
    set t0s = "$&ta"
    set tas = "$&ta"
    * followed cell by cell: the delay may exceed a period
    foreach k 1 2 3 4 5 6 7 8
      let ta = 0
      meas tran ta when v(x{$s}.t{$k}p)=v(x{$s}.t{$k}n) rise=1 from=$tas
      if ta <= $tas
        let ok = 0
      end
      set tas = "$&ta"
    end
    let d = ($tas - $t0s)*1e12
    * full swing at tap 8 around its edge
    let w0 = $tas - 0.4*$per
    let w1 = $tas + 0.4*$per
    set w0 = "$&w0"
    set w1 = "$&w1"
    let smin = $vsup
    let smax = 0
    meas tran smin min v(x{$s}.t8p) from=$w0 to=$tas
    meas tran smax max v(x{$s}.t8p) from=$tas to=$w1
    if smax < 0.8*$vsup | smin > 0.2*$vsup
      let ok = 0
    end
    if ok = 0
      let d = -1
      echo "dead_point band=$bb vc=$vc: tap 8 has no full edge at $per s period"
    end
    echo "point band=$bb vc=$vc period=$per temp=$tr d_ps=$&d"
    if const.rot[$r] > 0
      let const.dm[$bb] = d
    else
      let const.dt[3*$bb + $pt] = d
    end
  end
  * duty at p0: p0 to p8 rising edges, band 3
  if $r = 4
    let r1 = 0
    let r8 = 0
    let r2 = 0
    let f1 = 0
    meas tran r1 when v(p0)=$vsup/2 rise=2 from=$thold
    set r1s = "$&r1"
    meas tran r8 when v(p8)=$vsup/2 rise=1 from=$r1s
    meas tran f1 when v(p0)=$vsup/2 fall=1 from=$r1s
    meas tran r2 when v(p0)=$vsup/2 rise=1 from=$r1s
    if r1 > 0 & r8 > r1 & f1 > r1 & r2 > r8
      let const.duty = abs((r8 - r1) - (r2 - r1)/2)*1e12
      let const.dwid = abs((f1 - r1) - (r2 - r1)/2)*1e12
    end
  end
  if $r = 0
    let const.d7 = const.dt[21]
  end
  let const.r = const.r + 1
end
setplot const
let dead = 0
foreach i 0 2 3 5 6 8 9 11 12 14 15 17 18 20 21 23 4 10 22
  if dt[$i] <= 0
    let dead = dead + 1
  end
end
* band figures, only from live points
if dt[2] > 0
  let bmin = dt[2]
  echo "band_min_ps = $&bmin"
end
if dt[21] > 0
  let bmax = dt[21]
  echo "band_max_ps = $&bmax"
end
let ovl = 1000
let tmin = 1000
let nov = 0
let ntu = 0
foreach b 0 1 2 3 4 5 6 7
  let lo0 = dt[3*$b]
  let lo2 = dt[3*$b + 2]
  if lo0 > 0 & lo2 > 0
    let tr = lo0/lo2
    echo "tune band=$b ratio=$&tr"
    let tmin = min(tmin, tr)
    let ntu = ntu + 1
  end
  if $b < 7
    let hi0 = dt[3*$b + 3]
    let hi2 = dt[3*$b + 5]
    if lo0 > 0 & lo2 > 0 & hi0 > 0 & hi2 > 0
      let ov = 100*(lo0 - hi2)/max(lo0 - lo2, hi0 - hi2)
      let rf = hi0/lo0
      let rt = hi2/lo2
      echo "overlap band=$b pct=$&ov step_floor=$&rf step_top=$&rt"
      let ovl = min(ov, ovl)
      let nov = nov + 1
    end
  end
end
if nov = 7
  echo "overlap_min_pct = $&ovl"
end
if ntu = 8
  echo "tune_min_ratio = $&tmin"
end
* mean band step
if dt[0] > 0 & dt[2] > 0 & dt[21] > 0 & dt[23] > 0
  let rstep = sqrt((dt[21]/dt[0])*(dt[23]/dt[2]))^(1/7)
  echo "band_ratio = $&rstep"
end
* line gain at the middle of the range
let dv = $vtop - $vflr
if dt[0] > 0 & dt[1] > 0 & dt[2] > 0
  let kl = 2*(dt[0] - dt[1])/dv
  let kh = 2*(dt[1] - dt[2])/dv
  let km = (dt[0] - dt[2])/dv
  echo "kdl band=0 low_half_ps_per_v=$&kl high_half_ps_per_v=$&kh"
  echo "kdl_b0_ps_per_v = $&km"
end
if dt[9] > 0 & dt[10] > 0 & dt[11] > 0
  let kl = 2*(dt[9] - dt[10])/dv
  let kh = 2*(dt[10] - dt[11])/dv
  let km = (dt[9] - dt[11])/dv
  echo "kdl band=3 low_half_ps_per_v=$&kl high_half_ps_per_v=$&kh"
  echo "kdl_b3_ps_per_v = $&km"
end
if dt[21] > 0 & dt[22] > 0 & dt[23] > 0
  let kl = 2*(dt[21] - dt[22])/dv
  let kh = 2*(dt[22] - dt[23])/dv
  let km = (dt[21] - dt[23])/dv
  echo "kdl band=7 low_half_ps_per_v=$&kl high_half_ps_per_v=$&kh"
  echo "kdl_b7_ps_per_v = $&km"
end
if duty >= 0
  echo "duty_p0_width_ps = $&dwid"
  echo "duty_err_ps = $&duty"
end
* drift at fixed Vc, 0 and 105 C
foreach b 0 1 2 3
  if dt[3*$b + 2] > 0 & dm[$b] > 0
    let dr = abs(dt[3*$b + 2] - dm[$b])
    echo "drift band=$b ps=$&dr"
  end
end
if dt[11] > 0 & dm[3] > 0
  let drift = abs(dt[11] - dm[3])
  echo "drift_ps = $&drift"
end
quit
.endc
.end
