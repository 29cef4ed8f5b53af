Haktap cpbias_b bias fit: bn and bp of the transistor cpbias against vcp
.include ../../circuit/cpbias.sp
.param vcs=0.36
vdd vdd 0 {vdd}
vz z 0 0
vzb zb 0 {vdd}
ven en 0 {vdd}
vvc vcp 0 {vcs}
* pump off, band 0
xcp z zb z zb en z z z z vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
* starve gates of the line
Nlbn bnl bn 0 0 nmos_slvt l=20n nfin=156   $ 13 cells, 2 sides of 6 fins
vbnl vdd bnl 0
Nlbp bpl bp vdd vdd pmos_slvt l=20n nfin=156  $ as Nlbn
vbpl bpl 0 0
.control
foreach k 0 1 2 3 4
  let vcv = 0.30 + 0.03*$k
  set v = "$&vcv"
  alterparam vcs=$v
  reset
  op
  let n = v(bn)
  let p = v(bp)
  echo "point vcp=$v bn=$&n bp=$&p"
  set nk$k = "$&n"
  set pk$k = "$&p"
end
let h = 0.06
let bn0 = $nk2
let bn1 = ($nk4 - $nk0)/(2*h)
let bn2 = ($nk4 - 2*$nk2 + $nk0)/(2*h*h)
let bp0 = $pk2
let bp1 = ($pk4 - $pk0)/(2*h)
let bp2 = ($pk4 - 2*$pk2 + $pk0)/(2*h*h)
let ev = vector(4)
let ev[0] = abs(bn0 - 0.03*bn1 + 0.0009*bn2 - $nk1)
let ev[1] = abs(bn0 + 0.03*bn1 + 0.0009*bn2 - $nk3)
let ev[2] = abs(bp0 - 0.03*bp1 + 0.0009*bp2 - $pk1)
let ev[3] = abs(bp0 + 0.03*bp1 + 0.0009*bp2 - $pk3)
let err = 1000*vecmax(ev)
echo "fit vm=0.36 bn0=$&bn0 bn1=$&bn1 bn2=$&bn2 bp0=$&bp0 bp1=$&bp1 bp2=$&bp2"
echo "fit_err_mv = $&err"
.endc
.end
