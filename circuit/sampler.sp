* sampler: the early and late samplers of Haktap (the architecture, sections 1 and 2; DR-1).
* Ports: d ck q vdd vss. q = d sampled at the rising edge of ck, true polarity.
.subckt sampler d ck q vdd vss
Nip  db  d   vdd vdd pmos_slvt l=20n nfin=3   $ d inverter
Nin  db  d   vss vss nmos_slvt l=20n nfin=3
Nc1p ckb ck  vdd vdd pmos_slvt l=20n nfin=1   $ clock delay pair
Nc1n ckb ck  vss vss nmos_slvt l=20n nfin=1
Nc2p ckd ckb vdd vdd pmos_slvt l=20n nfin=2
Nc2n ckd ckb vss vss nmos_slvt l=20n nfin=2
Xff  vss vdd ckd db q DFFHQNx1_ASAP7_75t_R
Cw1  db  vss {cwire*cspread}
Cw2  ckb vss {cwire*cspread}
Cw3  ckd vss {cwire*cspread}
.ends sampler
