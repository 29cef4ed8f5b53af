* div2: static master-slave divide-by-2 that restarts on a free-running parity divider
.subckt div2 ck en q qb vdd vss

* --- clock phases ---
* two input inverters: phases independent of the source's slope
Ni0p ck0 ck vdd vdd pmos_rvt l=20n nfin=1
Ni0n ck0 ck vss vss nmos_rvt l=20n nfin=1
Ni1p ck1 ck0 vdd vdd pmos_rvt l=20n nfin=2
Ni1n ck1 ck0 vss vss nmos_rvt l=20n nfin=2
* ckx = not ck: 4 fins for both phase generators
Nkp ckx ck1 vdd vdd pmos_rvt l=20n nfin=4
Nkn ckx ck1 vss vss nmos_rvt l=20n nfin=4
* c1 = ckx through an on gate
Nc1p c1 vss ckx vdd pmos_slvt l=20n nfin=2   $ 2 P + 3 N fins: c1's delay matches c2's
Nc1n c1 vdd ckx vss nmos_slvt l=20n nfin=3   $ as Nc1p
* c2 = not ckx
Nc2p c2 ckx vdd vdd pmos_slvt l=20n nfin=4   $ 4 fins: c2's edge into its 20 gate fins
Nc2n c2 ckx vss vss nmos_slvt l=20n nfin=4   $ as Nc2p

* --- master latch, open while ck low (N clock c1, P clock c2) ---
* 1 fin rvt: its timing never reaches q
* mb = not d
Nm1pd am1 d vdd vdd pmos_rvt l=20n nfin=1
Nm1pc mb c2 am1 vdd pmos_rvt l=20n nfin=1
Nm1nc mb c1 bm1 vss nmos_rvt l=20n nfin=1
Nm1nd bm1 d vss vss nmos_rvt l=20n nfin=1
* m = not db
Nm2pd am2 db vdd vdd pmos_rvt l=20n nfin=1
Nm2pc m c2 am2 vdd pmos_rvt l=20n nfin=1
Nm2nc m c1 bm2 vss nmos_rvt l=20n nfin=1
Nm2nd bm2 db vss vss nmos_rvt l=20n nfin=1
* keepers, minimum size
Nm3pd am3 m vdd vdd pmos_rvt l=20n nfin=1
Nm3pc mb c1 am3 vdd pmos_rvt l=20n nfin=1
Nm3nc mb c2 bm3 vss nmos_rvt l=20n nfin=1
Nm3nd bm3 m vss vss nmos_rvt l=20n nfin=1
Nm4pd am4 mb vdd vdd pmos_rvt l=20n nfin=1
Nm4pc m c1 am4 vdd pmos_rvt l=20n nfin=1
Nm4nc m c2 bm4 vss nmos_rvt l=20n nfin=1
Nm4nd bm4 mb vss vss nmos_rvt l=20n nfin=1

* --- slave latch, open while ck high (N clock c2, P clock c1) ---
* sets every q edge
* sb = not m
Ns1pd as1 m vdd vdd pmos_slvt l=20n nfin=4   $ slvt, 4 fins: sb's edge into q's 8 gate fins; high overdrive, low gm/I
Ns1pc sb c1 as1 vdd pmos_slvt l=20n nfin=4   $ as Ns1pd
Ns1nc sb c2 bs1 vss nmos_slvt l=20n nfin=4   $ as Ns1pd
Ns1nd bs1 m vss vss nmos_slvt l=20n nfin=4   $ as Ns1pd
* s = not mb, the mirror copy
Ns2pd as2 mb vdd vdd pmos_slvt l=20n nfin=4   $ as Ns1pd
Ns2pc s c1 as2 vdd pmos_slvt l=20n nfin=4   $ as Ns1pd
Ns2nc s c2 bs2 vss nmos_slvt l=20n nfin=4   $ as Ns1pd
Ns2nd bs2 mb vss vss nmos_slvt l=20n nfin=4   $ as Ns1pd
* keepers, minimum size rvt (under 0.01 ps per offset)
Ns3pd as3 s vdd vdd pmos_rvt l=20n nfin=1
Ns3pc sb c2 as3 vdd pmos_rvt l=20n nfin=1
Ns3nc sb c1 bs3 vss nmos_rvt l=20n nfin=1
Ns3nd bs3 s vss vss nmos_rvt l=20n nfin=1
Ns4pd as4 sb vdd vdd pmos_rvt l=20n nfin=1
Ns4pc s c2 as4 vdd pmos_rvt l=20n nfin=1
Ns4nc s c1 bs4 vss nmos_rvt l=20n nfin=1
Ns4nd bs4 sb vss vss nmos_rvt l=20n nfin=1

* --- parity divider: toggles on every ck rise, also in standby ---
* mirror copy: same clock load in both states
* 1 fin rvt: least standby power
* own phases: one 1-fin inverter on c1, one on c2, which keeps their balance
Npc1p pc1 c2 vdd vdd pmos_rvt l=20n nfin=1
Npc1n pc1 c2 vss vss nmos_rvt l=20n nfin=1
Npc2p pc2 c1 vdd vdd pmos_rvt l=20n nfin=1
Npc2n pc2 c1 vss vss nmos_rvt l=20n nfin=1
* master pmb = not psb, pm = not ps, open while ck low
Np1pd ap1 psb vdd vdd pmos_rvt l=20n nfin=1
Np1pc pmb pc2 ap1 vdd pmos_rvt l=20n nfin=1
Np1nc pmb pc1 bp1 vss nmos_rvt l=20n nfin=1
Np1nd bp1 psb vss vss nmos_rvt l=20n nfin=1
Np2pd ap2 ps vdd vdd pmos_rvt l=20n nfin=1
Np2pc pm pc2 ap2 vdd pmos_rvt l=20n nfin=1
Np2nc pm pc1 bp2 vss nmos_rvt l=20n nfin=1
Np2nd bp2 ps vss vss nmos_rvt l=20n nfin=1
Np3pd ap3 pm vdd vdd pmos_rvt l=20n nfin=1
Np3pc pmb pc1 ap3 vdd pmos_rvt l=20n nfin=1
Np3nc pmb pc2 bp3 vss nmos_rvt l=20n nfin=1
Np3nd bp3 pm vss vss nmos_rvt l=20n nfin=1
Np4pd ap4 pmb vdd vdd pmos_rvt l=20n nfin=1
Np4pc pm pc1 ap4 vdd pmos_rvt l=20n nfin=1
Np4nc pm pc2 bp4 vss nmos_rvt l=20n nfin=1
Np4nd bp4 pmb vss vss nmos_rvt l=20n nfin=1
* slave psb = not pm, ps = not pmb, open while ck high
Np5pd ap5 pm vdd vdd pmos_rvt l=20n nfin=1
Np5pc psb pc1 ap5 vdd pmos_rvt l=20n nfin=1
Np5nc psb pc2 bp5 vss nmos_rvt l=20n nfin=1
Np5nd bp5 pm vss vss nmos_rvt l=20n nfin=1
Np6pd ap6 pmb vdd vdd pmos_rvt l=20n nfin=1
Np6pc ps pc1 ap6 vdd pmos_rvt l=20n nfin=1
Np6nc ps pc2 bp6 vss nmos_rvt l=20n nfin=1
Np6nd bp6 pmb vss vss nmos_rvt l=20n nfin=1
Np7pd ap7 ps vdd vdd pmos_rvt l=20n nfin=1
Np7pc psb pc2 ap7 vdd pmos_rvt l=20n nfin=1
Np7nc psb pc1 bp7 vss nmos_rvt l=20n nfin=1
Np7nd bp7 ps vss vss nmos_rvt l=20n nfin=1
Np8pd ap8 psb vdd vdd pmos_rvt l=20n nfin=1
Np8pc ps pc2 ap8 vdd pmos_rvt l=20n nfin=1
Np8nc ps pc1 bp8 vss nmos_rvt l=20n nfin=1
Np8nd bp8 psb vss vss nmos_rvt l=20n nfin=1

* --- input mux: en_r high follows the parity divider, low holds ---
* the former toggle mux into dummy nodes xd, xdb: keeps the slave's load, so the duty trim holds
Nx1n xd er sb vss nmos_rvt l=20n nfin=1
Nx1p xd erb sb vdd pmos_rvt l=20n nfin=1
Nx2n xd erb s vss nmos_rvt l=20n nfin=1
Nx2p xd er s vdd pmos_rvt l=20n nfin=1
Nx3n xdb er s vss nmos_rvt l=20n nfin=1
Nx3p xdb erb s vdd pmos_rvt l=20n nfin=1
Nx4n xdb erb sb vss nmos_rvt l=20n nfin=1
Nx4p xdb er sb vdd pmos_rvt l=20n nfin=1
* dummy master inputs, 1 fin
Nxd1n xdo xd vss vss nmos_rvt l=20n nfin=1
Nxd1p xdo xd vdd vdd pmos_rvt l=20n nfin=1
Nxd2n xdbo xdb vss vss nmos_rvt l=20n nfin=1
Nxd2p xdbo xdb vdd vdd pmos_rvt l=20n nfin=1
* d = psb, db = ps while en_r high; d = xd (s), db = xdb (sb) while low
Nx5n d er psb vss nmos_rvt l=20n nfin=1
Nx5p d erb psb vdd pmos_rvt l=20n nfin=1
Nx6n d erb xd vss nmos_rvt l=20n nfin=1
Nx6p d er xd vdd pmos_rvt l=20n nfin=1
Nx7n db er ps vss nmos_rvt l=20n nfin=1
Nx7p db erb ps vdd pmos_rvt l=20n nfin=1
Nx8n db erb xdb vss nmos_rvt l=20n nfin=1
Nx8p db er xdb vdd pmos_rvt l=20n nfin=1

* --- outputs q = not sb, qb = not s ---
Nqp q sb vdd vdd pmos_slvt l=20n nfin=4   $ slvt, 4 fins: q's edge into WS1 and the buffer; high overdrive, low gm/I
Nqn q sb vss vss nmos_slvt l=20n nfin=4   $ as Nqp
Nbp qb s vdd vdd pmos_slvt l=20n nfin=4   $ as Nqp, for qb
Nbn qb s vss vss nmos_slvt l=20n nfin=4   $ as Nqp, for qb

* --- en retiming flip-flop, rising ck ---
* minimum size rvt: changes only on sleep and wake
* master ea = not en, open while ck low
Ne1pd ae1 en vdd vdd pmos_rvt l=20n nfin=1
Ne1pc ea c2 ae1 vdd pmos_rvt l=20n nfin=1
Ne1nc ea c1 be1 vss nmos_rvt l=20n nfin=1
Ne1nd be1 en vss vss nmos_rvt l=20n nfin=1
Ne2p eab ea vdd vdd pmos_rvt l=20n nfin=1
Ne2n eab ea vss vss nmos_rvt l=20n nfin=1
Ne3pd ae3 eab vdd vdd pmos_rvt l=20n nfin=1
Ne3pc ea c1 ae3 vdd pmos_rvt l=20n nfin=1
Ne3nc ea c2 be3 vss nmos_rvt l=20n nfin=1
Ne3nd be3 eab vss vss nmos_rvt l=20n nfin=1
* slave er = not ea, open while ck high
Ne4pd ae4 ea vdd vdd pmos_rvt l=20n nfin=1
* 3 fins: 2 extra gate fins on c1 centre the duty error
Ne4pc er c1 ae4 vdd pmos_rvt l=20n nfin=3
Ne4nc er c2 be4 vss nmos_rvt l=20n nfin=1
Ne4nd be4 ea vss vss nmos_rvt l=20n nfin=1
Ne5p erb er vdd vdd pmos_rvt l=20n nfin=1
Ne5n erb er vss vss nmos_rvt l=20n nfin=1
Ne6pd ae6 erb vdd vdd pmos_rvt l=20n nfin=1
Ne6pc er c2 ae6 vdd pmos_rvt l=20n nfin=1
Ne6nc er c1 be6 vss nmos_rvt l=20n nfin=1
Ne6nd be6 erb vss vss nmos_rvt l=20n nfin=1

* --- wire load on every local net ---
Cck0 ck0 vss {cwire*cspread}
Cck1 ck1 vss {cwire*cspread}
Cckx ckx vss {cwire*cspread}
Cc1 c1 vss {cwire*cspread}
Cc2 c2 vss {cwire*cspread}
Cm m vss {cwire*cspread}
Cmb mb vss {cwire*cspread}
Cs s vss {cwire*cspread}
Csb sb vss {cwire*cspread}
Cd d vss {cwire*cspread}
Cdb db vss {cwire*cspread}
Cxd xd vss {cwire*cspread}
Cxdb xdb vss {cwire*cspread}
Cer er vss {cwire*cspread}
Cerb erb vss {cwire*cspread}
Cea ea vss {cwire*cspread}
Ceab eab vss {cwire*cspread}
Cpc1 pc1 vss {cwire*cspread}
Cpc2 pc2 vss {cwire*cspread}
Cpm pm vss {cwire*cspread}
Cpmb pmb vss {cwire*cspread}
Cps ps vss {cwire*cspread}
Cpsb psb vss {cwire*cspread}
Cam1 am1 vss {cwire*cspread}
Cbm1 bm1 vss {cwire*cspread}
Cam2 am2 vss {cwire*cspread}
Cbm2 bm2 vss {cwire*cspread}
Cam3 am3 vss {cwire*cspread}
Cbm3 bm3 vss {cwire*cspread}
Cam4 am4 vss {cwire*cspread}
Cbm4 bm4 vss {cwire*cspread}
Cas1 as1 vss {cwire*cspread}
Cbs1 bs1 vss {cwire*cspread}
Cas2 as2 vss {cwire*cspread}
Cbs2 bs2 vss {cwire*cspread}
Cas3 as3 vss {cwire*cspread}
Cbs3 bs3 vss {cwire*cspread}
Cas4 as4 vss {cwire*cspread}
Cbs4 bs4 vss {cwire*cspread}
Cap1 ap1 vss {cwire*cspread}
Cbp1 bp1 vss {cwire*cspread}
Cap2 ap2 vss {cwire*cspread}
Cbp2 bp2 vss {cwire*cspread}
Cap3 ap3 vss {cwire*cspread}
Cbp3 bp3 vss {cwire*cspread}
Cap4 ap4 vss {cwire*cspread}
Cbp4 bp4 vss {cwire*cspread}
Cap5 ap5 vss {cwire*cspread}
Cbp5 bp5 vss {cwire*cspread}
Cap6 ap6 vss {cwire*cspread}
Cbp6 bp6 vss {cwire*cspread}
Cap7 ap7 vss {cwire*cspread}
Cbp7 bp7 vss {cwire*cspread}
Cap8 ap8 vss {cwire*cspread}
Cbp8 bp8 vss {cwire*cspread}
Cae1 ae1 vss {cwire*cspread}
Cbe1 be1 vss {cwire*cspread}
Cae3 ae3 vss {cwire*cspread}
Cbe3 be3 vss {cwire*cspread}
Cae4 ae4 vss {cwire*cspread}
Cbe4 be4 vss {cwire*cspread}
Cae6 ae6 vss {cwire*cspread}
Cbe6 be6 vss {cwire*cspread}
Cxdo xdo vss {cwire*cspread}
Cxdbo xdbo vss {cwire*cspread}
.ends div2
