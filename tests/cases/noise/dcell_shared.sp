* dcell with starve rails shared by both sides: the noise tests' fixed copy
.subckt dcell inp inn outp outn bp bn b0 b1 b2 vdd vss
* shared starve rails: both sides draw on the same legs, so a leg's offset moves rising and falling edges alike
Nps1 sp bp vdd vdd pmos_slvt l=40n nfin=2
Nps2 sp bp vdd vdd pmos_slvt l=40n nfin=2
Nps3 sp bp vdd vdd pmos_slvt l=40n nfin=2
Nns1 sn bn vss vss nmos_slvt l=60n nfin=2
Nns2 sn bn vss vss nmos_slvt l=60n nfin=2
Nns3 sn bn vss vss nmos_slvt l=60n nfin=2
* side p: outp = not(inn)
Npip outp inn sp vdd pmos_slvt l=20n nfin=9   $ inverter
Nnip outp inn sn vss nmos_slvt l=20n nfin=9   $ inverter
* side n: outn = not(inp)
Npin outn inp sp vdd pmos_slvt l=20n nfin=9   $ as Npip
Nnin outn inp sn vss nmos_slvt l=20n nfin=9   $ as Nnip
* keeper: crossing at mid-swing
Nkp1 outp outn vdd vdd pmos_rvt l=40n nfin=1  $ one fin, 2x length: aligns the crossing without fighting the edge (2 fins at 54 nm: 11 % slower)
Nkn1 outp outn vss vss nmos_rvt l=40n nfin=1  $ as Nkp1
Nkp2 outn outp vdd vdd pmos_rvt l=40n nfin=1  $ as Nkp1
Nkn2 outn outp vss vss nmos_rvt l=40n nfin=1  $ as Nkp1
* band loads: weights 0.85/1.49/2.92 fF for steps of about 1.15x
Ns0p l0p b0 vss vss nmos_lvt l=20n nfin=2     $ lvt: low on-resistance at ss; 2 fins for 0.85 fF
C0p outp l0p {0.85e-15*cspread}               $ above binary: the small branch loads less per fF
Ns1p l1p b1 vss vss nmos_lvt l=20n nfin=3     $ 3 fins for 1.49 fF
C1p outp l1p {1.49e-15*cspread}               $ band 2
Ns2p l2p b2 vss vss nmos_lvt l=20n nfin=7     $ 7 fins for 2.92 fF
C2p outp l2p {2.92e-15*cspread}               $ below binary: evens the step from band 3 to 4; band 7 toggles at 1.6 GHz at the bottom of Vc at ss 0 C with the wire doubled (1079 ps; 3.06 fF did not)
Ns0n l0n b0 vss vss nmos_lvt l=20n nfin=2     $ as Ns0p
C0n outn l0n {0.85e-15*cspread}               $ as C0p
Ns1n l1n b1 vss vss nmos_lvt l=20n nfin=3     $ as Ns1p
C1n outn l1n {1.49e-15*cspread}               $ as C1p
Ns2n l2n b2 vss vss nmos_lvt l=20n nfin=7     $ as Ns2p
C2n outn l2n {2.92e-15*cspread}               $ as C2p
* wire load
Cw1 sp vss {cwire*cspread}
Cw2 sn vss {cwire*cspread}
Cw5 l0p vss {cwire*cspread}
Cw6 l1p vss {cwire*cspread}
Cw7 l2p vss {cwire*cspread}
Cw8 l0n vss {cwire*cspread}
Cw9 l1n vss {cwire*cspread}
Cw10 l2n vss {cwire*cspread}
.ends dcell
