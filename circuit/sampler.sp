* sampler: the early and late samplers of Haktap (the architecture, sections 1 and 2; DR-1).
* Ports: d ck q vdd vss. q = d sampled at the rising edge of ck, true polarity.
* Used twice in the core: early = d9b sampled at p0 rising, late = d8 sampled at p1 rising.
*
* A kit flip-flop (DFFHQNx1) with one inverter on its D, so that its QN is q. The bare kit flop decides
* a falling D about 1 ps after the clock edge but a rising D 6 to 10 ps before it (the note "sampler:
* the kit flip-flop decides rising and falling data 8-11 ps apart"), which fails early's +5 ps case at
* every corner. In the loop each sampler decides one polarity only: early sees d9b rising at p0's edge
* (boundary D = 4T/9), late sees d8 falling at p1's edge (boundary D = 4T/7). The inverter hands early's
* rising d to the flop's fast falling decision, and late's falling d to the slow one, which has 26 ps
* of room in lock at 4.8 GHz. An always-on transmission gate on the clock then moves both decisions
* about 4 ps earlier, centring early's within +-5 ps: early decides at -1 ps at tt, ss and ff, late at
* 7 to 12 ps (detector bench, sampler_offset_ps).
.subckt sampler d ck q vdd vss
Nip  db  d   vdd vdd pmos_slvt l=20n nfin=3   $ 3+3 SLVT into the flop's D: a 2-3 ps stage, so the
Nin  db  d   vss vss nmos_slvt l=20n nfin=3   $ decision moves little across corners
Ntn  ckd vdd ck  vss nmos_slvt l=20n nfin=2   $ always-on 2+2 gate into the CLK pin: about 4 ps of
Ntp  ckd vss ck  vdd pmos_slvt l=20n nfin=2   $ delay (1+1 gave 5-7 ps, an inverter pair 10 ps)
Xff  vss vdd ckd db q DFFHQNx1_ASAP7_75t_R
Cw1  db  vss {cwire*cspread}
Cw2  ckd vss {cwire*cspread}
.ends sampler
