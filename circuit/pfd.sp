* pfd: tri-state phase-frequency detector, reset through a delay, 8-cycle start

* ---------------------------------------------------------------------------------------------------
* pfd_edge: resettable positive-edge flip-flop with D = 1 and gated complementary outputs.
*   x   : "armed" latch; charged while ck is low and rst is low, cleared by rst.
*   qb  : pulled low by ck AND x AND rstb (edge taken); pulled high by rstb low (the cell's reset).
*   q   : !qb, light, for the shared AOI21 only.
*   o   = NOR(sa, rsto), ob = NAND(sab, rstbo): sa/sab are the set state (sa falls, sab rises), and
*         rsto/rstbo are the shared output reset. Both cells' outputs fall on the same rsto edge, while
*         each cell's own state has long settled, so the leading and the lagging pulse end together and
*         the net width is the input error; the cell's own reset (rstb) comes two stages later.
* After a reset x stays low until ck falls, so a clock that is still high can't set q again: each
* pulse starts on a rising clock edge that follows a low phase seen while released.
* ---------------------------------------------------------------------------------------------------
.subckt pfd_edge ck rstb rst rsto rstbo q o ob vdd vss
* arm latch x: charged through ck-low and rst-low, discharged by rst
Npa1 xa  rst vdd vdd pmos_rvt l=20n nfin=1   $ arming has a half period: minimum, RVT
Npa2 x   ck  xa  vdd pmos_rvt l=20n nfin=1   $ ck-low device, minimum: least load on the clock
Nna1 x   rst vss vss nmos_slvt l=20n nfin=2  $ disarm, well before rstb returns: 2 fins
* keeper of x: a clocked inverter that never fights a transition. Its pull-up is cut by rst (the clear
* is free) and its pull-down while ck is low (arming is free).
Nxki xk  x   vdd vdd pmos_rvt l=20n nfin=1   $ keeper sense inverter, minimum
Nxkj xk  x   vss vss nmos_rvt l=20n nfin=1
Nxkp xk1 xk  vdd vdd pmos_rvt l=20n nfin=1   $ keeper devices, minimum RVT: they only hold
Nxkq x   rst xk1 vdd pmos_rvt l=20n nfin=1
Nxkn x   xk  xk2 vss nmos_rvt l=20n nfin=1
Nxkc xk2 ck  vss vss nmos_rvt l=20n nfin=1
* edge stack on qb: ck on top (it arrives last), then x, then rstb
Nq1  qb  ck  s1  vss nmos_slvt l=20n nfin=3  $ 3-stack of 3 fins: qb settles within a few ps
Nq2  s1  x   s2  vss nmos_slvt l=20n nfin=3
Nq3  s2  rstb vss vss nmos_slvt l=20n nfin=3
Nqr  qb  rstb vdd vdd pmos_slvt l=20n nfin=2 $ the cell's reset, after its outputs fell: 2 fins
* keeper of qb, a clocked inverter from q: its pull-up is cut while ck is high (the edge stack sets qb
* without a fight) and its pull-down while rstb is low (the reset is free). qb floats only while ck is
* high and no edge was taken, at most a half period.
Nqkp qk1 q   vdd vdd pmos_rvt l=20n nfin=1   $ keeper devices, minimum RVT: they only hold
Nqkq qb  ck  qk1 vdd pmos_rvt l=20n nfin=1
Nqkn qb  q   qk2 vss nmos_rvt l=20n nfin=1
Nqkr qk2 rstb vss vss nmos_rvt l=20n nfin=1
* q = !qb for the AOI21 and the keeper only, so it is light and fast
Nip  q   qb  vdd vdd pmos_slvt l=20n nfin=2  $ 2+2 fins into about 5 fins
Nin  q   qb  vss vss nmos_slvt l=20n nfin=2
* q2 = !qb drives the set-state pair: sa = !q2 (inverter), sab = q2 (always-on transmission gate
* standing in for the inverter's delay), so sa falls as sab rises
Nkp  q2  qb  vdd vdd pmos_slvt l=20n nfin=4  $ 4+4 fins into about 14 fins
Nkn  q2  qb  vss vss nmos_slvt l=20n nfin=4
Nsap sa  q2  vdd vdd pmos_slvt l=20n nfin=4  $ 4+4 fins into the NOR's 7 fins
Nsan sa  q2  vss vss nmos_slvt l=20n nfin=4
Ntgn sab vdd q2  vss nmos_slvt l=20n nfin=2  $ 2+2-fin gate: as fast as the 4+4 inverter beside it
Ntgp sab vss q2  vdd pmos_slvt l=20n nfin=2
* o = NOR(sa, rsto): rises through the series pull-up as sa falls; falls on rsto through its own device
Nop1 oa  rsto vdd vdd pmos_slvt l=20n nfin=6 $ series pull-up 6+6 fins: full swing on 1 fF in a few ps
Nop2 o   sa  oa  vdd pmos_slvt l=20n nfin=6  $ late input next to the output
Non1 o   rsto vss vss nmos_slvt l=20n nfin=4 $ the reset device: 4 fins, the pulse's end
Non2 o   sa  vss vss nmos_slvt l=20n nfin=1  $ only holds o low once the cell is reset: minimum
* ob = NAND(sab, rstbo): falls through the series pull-down as sab rises; rises on rstbo
Nbn1 obn rstbo vss vss nmos_slvt l=20n nfin=6 $ series pull-down 6+6 fins, as o's pull-up
Nbn2 ob  sab obn vss nmos_slvt l=20n nfin=6
Nbp1 ob  rstbo vdd vdd pmos_slvt l=20n nfin=4 $ the reset device, as o's
Nbp2 ob  sab vdd vdd pmos_slvt l=20n nfin=1  $ only holds, as o's
Cw1  x   vss {cwire*cspread}
Cw2  xa  vss {cwire*cspread}
Cw3  xk  vss {cwire*cspread}
Cw4  xk1 vss {cwire*cspread}
Cw5  xk2 vss {cwire*cspread}
Cw6  qb  vss {cwire*cspread}
Cw7  s1  vss {cwire*cspread}
Cw8  s2  vss {cwire*cspread}
Cw9  qk1 vss {cwire*cspread}
Cw10 qk2 vss {cwire*cspread}
Cw11 q2  vss {cwire*cspread}
Cw12 sa  vss {cwire*cspread}
Cw13 sab vss {cwire*cspread}
Cw14 oa  vss {cwire*cspread}
Cw15 obn vss {cwire*cspread}
.ends pfd_edge

* ---------------------------------------------------------------------------------------------------
* pfd_dff: static positive-edge D flip-flop with asynchronous clear (start-up logic only, not timing).
* ck/ckb both supplied. Master transparent while ck is low, slave while ck is high; clocked-inverter
* feedback, so nothing is ratioed. clr high forces m2 = 0 and q = 0 (qn = 1) whatever the clock.
* ---------------------------------------------------------------------------------------------------
.subckt pfd_dff d ck ckb clr q qn vdd vss
* all devices minimum (1 fin): this logic acts once per wake, a few gate delays are free
Nm1p m1a d   vdd vdd pmos_rvt l=20n nfin=1   $ master input clocked inverter (on while ck low)
Nm1q m1  ck  m1a vdd pmos_rvt l=20n nfin=1
Nm1n m1  ckb m1b vss nmos_rvt l=20n nfin=1
Nm1m m1b d   vss vss nmos_rvt l=20n nfin=1
Nm2p m2a m1  vdd vdd pmos_rvt l=20n nfin=1   $ m2 = NOR(m1, clr)
Nm2q m2  clr m2a vdd pmos_rvt l=20n nfin=1
Nm2n m2  m1  vss vss nmos_rvt l=20n nfin=1
Nm2m m2  clr vss vss nmos_rvt l=20n nfin=1
Nm3p m3a m2  vdd vdd pmos_rvt l=20n nfin=1   $ master feedback clocked inverter (on while ck high)
Nm3q m1  ckb m3a vdd pmos_rvt l=20n nfin=1
Nm3n m1  ck  m3b vss nmos_rvt l=20n nfin=1
Nm3m m3b m2  vss vss nmos_rvt l=20n nfin=1
Ns1p s1a m2  vdd vdd pmos_rvt l=20n nfin=1   $ slave input clocked inverter (on while ck high)
Ns1q qn  ckb s1a vdd pmos_rvt l=20n nfin=1
Ns1n qn  ck  s1b vss nmos_rvt l=20n nfin=1
Ns1m s1b m2  vss vss nmos_rvt l=20n nfin=1
Ns2p s2a qn  vdd vdd pmos_rvt l=20n nfin=1   $ q = NOR(qn, clr)
Ns2q q   clr s2a vdd pmos_rvt l=20n nfin=1
Ns2n q   qn  vss vss nmos_rvt l=20n nfin=1
Ns2m q   clr vss vss nmos_rvt l=20n nfin=1
Ns3p s3a q   vdd vdd pmos_rvt l=20n nfin=1   $ slave feedback clocked inverter (on while ck low)
Ns3q qn  ck  s3a vdd pmos_rvt l=20n nfin=1
Ns3n qn  ckb s3b vss nmos_rvt l=20n nfin=1
Ns3m s3b q   vss vss nmos_rvt l=20n nfin=1
Cw1  m1  vss {cwire*cspread}
Cw2  m2  vss {cwire*cspread}
Cw3  m1a vss {cwire*cspread}
Cw4  m1b vss {cwire*cspread}
Cw5  m2a vss {cwire*cspread}
Cw6  m3a vss {cwire*cspread}
Cw7  m3b vss {cwire*cspread}
Cw8  s1a vss {cwire*cspread}
Cw9  s1b vss {cwire*cspread}
Cw10 s2a vss {cwire*cspread}
Cw11 s3a vss {cwire*cspread}
Cw12 s3b vss {cwire*cspread}
.ends pfd_dff

* ---------------------------------------------------------------------------------------------------
.subckt pfd ref fb en awake up upb dn dnb done vdd vss
* edge-path input buffers, identical on both pins
Nr1p refb ref  vdd vdd pmos_slvt l=20n nfin=2  $ 2+2 fins: sharpens a 10-15 ps edge, small pin load
Nr1n refb ref  vss vss nmos_slvt l=20n nfin=2
Nr2p refi refb vdd vdd pmos_slvt l=20n nfin=3  $ 3+3: a sharp clock edge, so the set path settles fast
Nr2n refi refb vss vss nmos_slvt l=20n nfin=3
Nf1p fbb  fb   vdd vdd pmos_slvt l=20n nfin=2  $ copy of the ref buffer
Nf1n fbb  fb   vss vss nmos_slvt l=20n nfin=2
Nf2p fbi  fbb  vdd vdd pmos_slvt l=20n nfin=3
Nf2n fbi  fbb  vss vss nmos_slvt l=20n nfin=3

* the two flip-flops
Xeu refi rstb rst rsto rstbo qu up upb vdd vss pfd_edge
Xed fbi  rstb rst rsto rstbo qd dn dnb vdd vss pfd_edge

* AOI21: rsta = !((qu & qd) | stop). The series pair is split in two with the order swapped, so qu and
* qd each see one top and one bottom device: equal loads, equal delays.
Nao1 rsta qu ao1 vss nmos_slvt l=20n nfin=1    $ two 2-stacks of 1 fin: light load on q
Nao2 ao1  qd vss vss nmos_slvt l=20n nfin=1
Nao3 rsta qd ao2 vss nmos_slvt l=20n nfin=1
Nao4 ao2  qu vss vss nmos_slvt l=20n nfin=1
Nao5 rsta stop vss vss nmos_rvt l=20n nfin=1   $ static stop: not timing
Nap1 ap1 stop vdd vdd pmos_rvt l=20n nfin=2    $ series stop device, 2 fins: not to slow the return
Nap2 rsta qu ap1 vdd vdd pmos_slvt l=20n nfin=1
Nap3 rsta qd ap1 vdd vdd pmos_slvt l=20n nfin=1
* reset delay: two inverters, the pure delay that sets the overlap of up and dn
Nd1p d1 rsta vdd vdd pmos_slvt l=20n nfin=2    $ 2+2 into the 5+5 driver
Nd1n d1 rsta vss vss nmos_slvt l=20n nfin=2
Nd4p m  d1   vdd vdd pmos_slvt l=20n nfin=5    $ 5+5: drives the output reset pair (about 36 fins)
Nd4n m  d1   vss vss nmos_slvt l=20n nfin=5
* output reset pair: rsto = !m (inverter), rstbo = m (always-on gate standing in for the inverter)
Nrop rsto m   vdd vdd pmos_slvt l=20n nfin=5   $ into the NORs' 20 fins
Nron rsto m   vss vss nmos_slvt l=20n nfin=5
Nrtn rstbo vdd m vss nmos_slvt l=20n nfin=3    $ 3+3: as fast as the 5+5 inverter beside it
Nrtp rstbo vss m vdd pmos_slvt l=20n nfin=3
* the cells' own reset, two stages after m: the outputs have fallen before the cells move
Nc1p rc1 m   vdd vdd pmos_slvt l=20n nfin=1
Nc1n rc1 m   vss vss nmos_slvt l=20n nfin=1
Nc2p rstb rc1 vdd vdd pmos_slvt l=20n nfin=3    $ into both cells' reset devices (about 14 fins)
Nc2n rstb rc1 vss vss nmos_slvt l=20n nfin=3
* rst = !rstb clears both arm latches, long before rstb returns
Ns1p rst rstb vdd vdd pmos_slvt l=20n nfin=1   $ into 8 fins
Ns1n rst rstb vss vss nmos_slvt l=20n nfin=1

* start-up path: its own pin inverter on ref; the same inverter on fb into the same load
Nr3p sb   ref  vdd vdd pmos_rvt l=20n nfin=1   $ minimum: adds little to the pin
Nr3n sb   ref  vss vss nmos_rvt l=20n nfin=1
Nf3p sbd  fb   vdd vdd pmos_rvt l=20n nfin=1   $ dummy: keeps the two pins equal
Nf3n sbd  fb   vss vss nmos_rvt l=20n nfin=1
Cf3  sbd  vss  {0.5e-15*cspread}              $ stands for sb's load: 10 fins of gate and the wire
Ns2p s    sb   vdd vdd pmos_rvt l=20n nfin=1   $ s = ref, the counter's and release flop's clock
Ns2n s    sb   vss vss nmos_rvt l=20n nfin=1
* awake low clears the counter; en or awake low clears the release flop
Nawp awb  awake vdd vdd pmos_rvt l=20n nfin=1
Nawn awb  awake vss vss nmos_rvt l=20n nfin=1
Nnap enb  en   vdd vdd pmos_rvt l=20n nfin=1   $ enb = NAND(en, awake)
Nnaq enb  awake vdd vdd pmos_rvt l=20n nfin=1
Nnan enb  en   nab vss nmos_rvt l=20n nfin=1
Nnam nab  awake vss vss nmos_rvt l=20n nfin=1
* counter clock: g0 = ref & !done = NOR(sb, done); done only rises, so g0 only loses pulses
Ng0p g0a  sb   vdd vdd pmos_rvt l=20n nfin=1
Ng0q g0   done g0a vdd pmos_rvt l=20n nfin=1
Ng0n g0   sb   vss vss nmos_rvt l=20n nfin=1
Ng0m g0   done vss vss nmos_rvt l=20n nfin=1
Ng1p g0b  g0   vdd vdd pmos_rvt l=20n nfin=1
Ng1n g0b  g0   vss vss nmos_rvt l=20n nfin=1
* four toggle stages (d = qn); each clocks the next on its q falling (qn rising); done = q3 after 8
Xc0 c0n g0  g0b awb c0 c0n vdd vss pfd_dff
Xc1 c1n c0n c0  awb c1 c1n vdd vss pfd_dff
Xc2 c2n c1n c1  awb c2 c2n vdd vss pfd_dff
Xc3 c3n c2n c2  awb done c3n vdd vss pfd_dff
* release flop: clocked as ref falls (sb rising); stop = its qn
Xrl done sb s enb run stop vdd vss pfd_dff

Cw01 refb  vss {cwire*cspread}
Cw02 refi  vss {cwire*cspread}
Cw03 fbb   vss {cwire*cspread}
Cw04 fbi   vss {cwire*cspread}
Cw05 qu    vss {cwire*cspread}
Cw06 qd    vss {cwire*cspread}
Cw07 rsta  vss {cwire*cspread}
Cw08 ao1   vss {cwire*cspread}
Cw09 ao2   vss {cwire*cspread}
Cw10 ap1   vss {cwire*cspread}
Cw11 d1    vss {cwire*cspread}
Cw12 m     vss {cwire*cspread}
Cw13 rsto  vss {cwire*cspread}
Cw14 rstbo vss {cwire*cspread}
Cw15 rc1   vss {cwire*cspread}
Cw16 rstb  vss {cwire*cspread}
Cw17 rst   vss {cwire*cspread}
Cw18 sb    vss {cwire*cspread}
Cw19 sbd   vss {cwire*cspread}
Cw20 s     vss {cwire*cspread}
Cw21 awb   vss {cwire*cspread}
Cw22 enb   vss {cwire*cspread}
Cw23 nab   vss {cwire*cspread}
Cw24 g0a   vss {cwire*cspread}
Cw25 g0    vss {cwire*cspread}
Cw26 g0b   vss {cwire*cspread}
Cw27 c0    vss {cwire*cspread}
Cw28 c0n   vss {cwire*cspread}
Cw29 c1    vss {cwire*cspread}
Cw30 c1n   vss {cwire*cspread}
Cw31 c2    vss {cwire*cspread}
Cw32 c2n   vss {cwire*cspread}
Cw33 c3n   vss {cwire*cspread}
Cw35 run   vss {cwire*cspread}
Cw36 stop  vss {cwire*cspread}
.ends pfd
