* vcmon: clocked window comparator on vcp, thresholds th_lo/th_hi from cpbias
.subckt vcmon_sa inp inn ck on op vdd vss
Nt  s   ck  vss vss nmos_slvt l=20n nfin=4      $ tail: decides in 0.1 ns at ss
Ni1 d1 inp s   vss nmos_slvt l=20n nfin=2       $ inputs: light load, small kick on the preamp
Ni2 d2 inn s   vss nmos_slvt l=20n nfin=2
Nc1 on  op  d1  vss nmos_slvt l=20n nfin=2      $ cross-coupled NMOS
Nc2 op  on  d2  vss nmos_slvt l=20n nfin=2
Npc1 on  op  vdd vdd pmos_slvt l=20n nfin=2     $ cross-coupled PMOS
Npc2 op  on  vdd vdd pmos_slvt l=20n nfin=2
Npr1 on  ck  vdd vdd pmos_rvt l=20n nfin=1      $ precharge, minimum
Npr2 op  ck  vdd vdd pmos_rvt l=20n nfin=1
Npr3 d1  ck  vdd vdd pmos_rvt l=20n nfin=1      $ inner precharge: no memory
Npr4 d2  ck  vdd vdd pmos_rvt l=20n nfin=1
Cw1 s  vss {cwire*cspread}
Cw2 d1 vss {cwire*cspread}
Cw3 d2 vss {cwire*cspread}
.ends vcmon_sa

.subckt vcmon_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1            $ minimum
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends vcmon_inv

.subckt vcmon_nor a b y vdd vss
Np1 m a vdd vdd pmos_rvt l=20n nfin=2           $ a at the rail side
Np2 y b m vdd pmos_rvt l=20n nfin=2
Nn1 y a vss vss nmos_rvt l=20n nfin=1
Nn2 y b vss vss nmos_rvt l=20n nfin=1
Cw1 m vss {cwire*cspread}
.ends vcmon_nor

.subckt vcmon_bias nr vdd vss
Rb vdd nr {100k*rspread}                        $ reference (vdd - Vgs)/Rb, about 3.3 uA
Nr nr nr vss vss nmos_rvt l=100n nfin=4         $ reference diode
Cw1 nr vss {cwire*cspread}
.ends vcmon_bias

.subckt vcmon_cmp inp inn ck nr out vdd vss
* continuous preamp: vcp meets only its gates
Rlp vdd pp {100k*rspread}                       $ loads: drop tracks Rb, no mismatch
Rln vdd pn {100k*rspread}
Nip pn inp cs vss nmos_slvt l=20n nfin=40       $ 40 fins: weak inversion, gm/I for gain 7
Nin pp inn cs vss nmos_slvt l=20n nfin=40
Nt cs nr vss vss nmos_rvt l=100n nfin=6         $ tail 1.5x the reference: 0.24 V drop, gain 7
Ck1 pp vss {12f*cspread}                        $ swallow the latch's kick: 1.2 ns,
Ck2 pn vss {12f*cspread}                        $ kick into vcp about 0.1 mV
* latch and set-reset store
xsa pp pn ck on op vdd vss vcmon_sa
xis on s vdd vss vcmon_inv                      $ equal loads on both sides
xir op r vdd vss vcmon_inv                      $ whatever the stored state
xn1 r qb q vdd vss vcmon_nor
xn2 s q qb vdd vss vcmon_nor
xb1 q qx vdd vss vcmon_inv                      $ output buffer
xb2 qx out vdd vss vcmon_inv
xd1 qb qd vdd vss vcmon_inv                     $ dummy: q and qb loaded alike
Cw1 pp vss {cwire*cspread}
Cw2 pn vss {cwire*cspread}
Cw3 cs vss {cwire*cspread}
Cw4 on vss {cwire*cspread}
Cw5 op vss {cwire*cspread}
Cw6 s vss {cwire*cspread}
Cw7 r vss {cwire*cspread}
Cw8 q vss {cwire*cspread}
Cw9 qb vss {cwire*cspread}
Cw10 qx vss {cwire*cspread}
Cw11 qd vss {cwire*cspread}
.ends vcmon_cmp

.subckt vcmon vcp th_lo th_hi cl_lo cl_hi ck vc_lo vc_hi clamp_lo clamp_hi vdd vss
xb nr vdd vss vcmon_bias
xlo th_lo vcp ck nr vc_lo vdd vss vcmon_cmp    $ vc_lo: vcp below th_lo
xhi vcp th_hi ck nr vc_hi vdd vss vcmon_cmp    $ vc_hi: vcp above th_hi
* clamp flags to the logic
xcl1 cl_lo cla vdd vss vcmon_inv
xcl2 cla clamp_lo vdd vss vcmon_inv
xch1 cl_hi cha vdd vss vcmon_inv
xch2 cha clamp_hi vdd vss vcmon_inv
Ct1 th_hi vss {50f*cspread}                     $ holds the taps against kickback
Ct2 th_lo vss {50f*cspread}
Cw1 cla vss {cwire*cspread}
Cw2 cha vss {cwire*cspread}
.ends vcmon
