phbuf bench: output edge, input capacitance, power and skew of one phase buffer
.option method=trap

vdut vdut 0 {vdd}
vaux vaux 0 {vdd}

* input edges: 0-100 % times 16.67, 20 and 25 ps give 20-80 % edges of 10, 12 and 15 ps
vin  in0 0 pulse(0 {vdd} 100p 20p 20p 188.33p 416.67p)
vinf inf 0 pulse(0 {vdd} 100p 16.67p 16.67p 191.67p 416.67p)
vins ins 0 pulse(0 {vdd} 100p 25p 25p 183.33p 416.67p)
vmi in0 in 0

* device under test (12 ps edge) on its own supply, for power
xdut in out vdut 0 phbuf
cl out 0 {cphase}
xff 0 vaux out ffd ffq DFFHQNx1_ASAP7_75t_R
vd ffd 0 0

* the same buffer with 10 ps and 15 ps input edges, same load
xf inf outf vaux 0 phbuf
clf outf 0 {cphase}
xfff 0 vaux outf ffd ffqf DFFHQNx1_ASAP7_75t_R
xs ins outs vaux 0 phbuf
cls outs 0 {cphase}
xffs 0 vaux outs ffd ffqs DFFHQNx1_ASAP7_75t_R
* wire load
Cw_out out 0 {cwire*cspread}
Cw_ffq ffq 0 {cwire*cspread}
Cw_outf outf 0 {cwire*cspread}
Cw_outs outs 0 {cwire*cspread}
Cw_ffqf ffqf 0 {cwire*cspread}
Cw_ffqs ffqs 0 {cwire*cspread}

.tran 0.25p 2.6n uic

.control
run
meas tran vd find v(vdut) at=1p
let v2 = 0.2*vd
let v5 = 0.5*vd
let v8 = 0.8*vd
* third period: rising input at 933.33 ps, falling at 1141.67 ps
meas tran trise trig v(out) val=$&v2 rise=3 targ v(out) val=$&v8 rise=3
meas tran tfall trig v(out) val=$&v8 fall=3 targ v(out) val=$&v2 fall=3
meas tran dr trig v(in) val=$&v5 rise=3 targ v(out) val=$&v5 rise=3
meas tran df trig v(in) val=$&v5 fall=3 targ v(out) val=$&v5 fall=3
meas tran drf trig v(inf) val=$&v5 rise=3 targ v(outf) val=$&v5 rise=3
meas tran dff trig v(inf) val=$&v5 fall=3 targ v(outf) val=$&v5 fall=3
meas tran drs trig v(ins) val=$&v5 rise=3 targ v(outs) val=$&v5 rise=3
meas tran dfs trig v(ins) val=$&v5 fall=3 targ v(outs) val=$&v5 fall=3
* power: five whole periods from the second on
meas tran iavg avg i(vdut) from=516.67p to=2600p
* input charge: the rising edge starts at 1350 ps, the falling at 1558.33 ps; windows hold each edge whole
let qin = integ(i(vmi))
meas tran qa find qin at=1330p
meas tran qb find qin at=1540p
meas tran qc find qin at=1750p
* every measure above must have found its value: a missing one makes the figures absent, not stale
if (trise > 0) & (tfall > 0) & (dr > 0) & (df > 0) & (drf > 0) & (dff > 0) & (drs > 0) & (dfs > 0)
  let edge_ps = 1e12*max(trise, tfall)
  let skew_ps = 1e12*(dr - df)
  let sk1 = abs(dr - df)
  let sk2 = abs(drf - dff)
  let sk3 = abs(drs - dfs)
  let skew_max_ps = 1e12*max(sk1, max(sk2, sk3))
  let delay_ps = 1e12*dr
  let power_uw = -1e6*iavg*vd
  let cin_ff = 1e15*max(abs(qb - qa), abs(qc - qb))/vd
  echo "edge_ps = $&edge_ps"
  echo "cin_ff = $&cin_ff"
  echo "power_uw = $&power_uw"
  echo "skew_ps = $&skew_ps"
  echo "skew_max_ps = $&skew_max_ps"
  echo "delay_ps = $&delay_ps"
else
  echo "phbuf bench: a measure found nothing"
end
.endc
.end
