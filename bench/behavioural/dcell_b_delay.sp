Haktap dcell_b delay against bn: the stand-in's own table
* bench/behavioural/README.md, "dcell_b". The twelve stand-in cells and the load stage as in loop_b.sp
* (same tap loads), driven by an ideal complementary pair at fref = fin/2, bn held by a source at five
* points of [0.30, 0.42] V, band 0. Prints each point's delay per cell (tap 0 to tap 8 over eight
* cells, rising and falling edges, differential crossings) and the line gain Kdl over the eight cells.
.include dcell_b.sp
.param fin=4.8e9 vbn=0.36
.param tref={2/fin}
.csparam tref={tref}
vdd vdd 0 {vdd}
vz z 0 0
vbn bn 0 {vbn}
vq q 0 pulse(0 {vdd} {tref/4} 15p 15p {tref/2-15p} {tref})
vqb qb 0 pulse({vdd} 0 {tref/4} 15p 15p {tref/2-15p} {tref})
xws1 q qb w1p w1n z bn z z z vdd 0 dcell_b
xws2 w1p w1n w2p w2n z bn z z z vdd 0 dcell_b
xl0 w2p w2n t0p t0n z bn z z z vdd 0 dcell_b
xl1 t0p t0n t1p t1n z bn z z z vdd 0 dcell_b
xl2 t1p t1n t2p t2n z bn z z z vdd 0 dcell_b
xl3 t2p t2n t3p t3n z bn z z z vdd 0 dcell_b
xl4 t3p t3n t4p t4n z bn z z z vdd 0 dcell_b
xl5 t4p t4n t5p t5n z bn z z z vdd 0 dcell_b
xl6 t5p t5n t6p t6n z bn z z z vdd 0 dcell_b
xl7 t6p t6n t7p t7n z bn z z z vdd 0 dcell_b
xt8 t7p t7n t8p t8n z bn z z z vdd 0 dcell_b
xt9 t8p t8n t9p t9n z bn z z z vdd 0 dcell_b
xdl t9p t9n dlp dln z bn z z z vdd 0 dcell_b
Cdlp dlp 0 {1.5e-15*cspread}
Cdln dln 0 {1.5e-15*cspread}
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
.option method=trap
.control
set dprev = 0
set vprev = 0
foreach v 0.30 0.33 0.36 0.39 0.42
  alterparam vbn=$v
  reset
  tran 0.5p 3n
  let d0 = v(t0p) - v(t0n)
  let d8 = v(t8p) - v(t8n)
  let ta = -1
  let tb = -1
  let tc = -1
  let tdd = -1
  meas tran ta when d0=0 rise=3
  meas tran tb when d8=0 rise=1 from=$&ta
  meas tran tc when d0=0 fall=3
  meas tran tdd when d8=0 fall=1 from=$&tc
  if (ta < 0) | (tb < 0) | (tc < 0) | (tdd < 0)
    echo "error: no edge at bn=$v"
    quit 1
  end
  let dr = (tb - ta)/8*1e12
  let df = (tdd - tc)/8*1e12
  echo "point bn=$v cell_rise_ps=$&dr cell_fall_ps=$&df"
  if $vprev > 0
    let kdl = 8*($dprev - dr)/($v - $vprev)
    echo "point kdl_ps_per_v=$&kdl from bn $vprev to $v"
  end
  set dprev = "$&dr"
  set vprev = $v
end
.endc
.end
