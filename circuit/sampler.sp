* sampler: kit flip-flop with an inverted D and a delayed clock
.subckt sampler d ck q vdd vss
Nip  db  d   vdd vdd pmos_slvt l=20n nfin=3   $ 3+3 SLVT into the flop's D: a 2-3 ps stage, so the
Nin  db  d   vss vss nmos_slvt l=20n nfin=3   $ decision moves little across corners
Ntn  ckd vdd ck  vss nmos_slvt l=20n nfin=2   $ always-on 2+2 gate into the CLK pin: about 4 ps of
Ntp  ckd vss ck  vdd pmos_slvt l=20n nfin=2   $ delay (1+1 gave 5-7 ps, an inverter pair 10 ps)
Xff  vss vdd ckd db q DFFHQNx1_ASAP7_75t_R
Cw1  db  vss {cwire*cspread}
Cw2  ckd vss {cwire*cspread}
.ends sampler
