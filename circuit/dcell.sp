* dcell: current-starved pseudo-differential delay cell, shared starve rails, 3-bit switched-load band
.subckt dcell inp inn outp outn bp bn b0 b1 b2 vdd vss
* shared starve rails: both sides draw on one pull-up and one pull-down device, so its offset moves rising and falling edges alike
Nps sp bp vdd vdd pmos_slvt l=40n nfin=9      $ pull-up rail; 9 fins at 40 nm on a 4-fin 60 nm diode: 2.25x the fins, more current at low Vc, so band 7 holds its swing at ss 0 C
Nns sn bn vss vss nmos_slvt l=60n nfin=9      $ pull-down rail; 9 fins at 60 nm on a 4-fin 80 nm diode, as Nps
* side p: outp = not(inn)
Npip outp inn sp vdd pmos_slvt l=20n nfin=9   $ inverter; 9 fins: the rail devices set the current over the whole range
Nnip outp inn sn vss nmos_slvt l=20n nfin=9   $ inverter, as its PMOS twin
* side n: outn = not(inp)
Npin outn inp sp vdd pmos_slvt l=20n nfin=9   $ as Npip
Nnin outn inp sn vss nmos_slvt l=20n nfin=9   $ as Nnip
* keeper: crossing at mid-swing
Nkp1 outp outn vdd vdd pmos_rvt l=40n nfin=2  $ 2 fins: slows the low-current end (tuning 1.57 at ff 105 C) and restores band 7's swing at ss 0 C; 3 fins hold the cell there
Nkn1 outp outn vss vss nmos_rvt l=40n nfin=2  $ as Nkp1
Nkp2 outn outp vdd vdd pmos_rvt l=40n nfin=2  $ as Nkp1
Nkn2 outn outp vss vss nmos_rvt l=40n nfin=2  $ as Nkp1
* band loads: weights 0.94/1.64/3.22 fF
Ns0p l0p b0 vss vss nmos_lvt l=20n nfin=2     $ lvt: low on-resistance at ss; 2 fins for 0.94 fF
C0p outp l0p {0.94e-15*cspread}               $ band 1
Ns1p l1p b1 vss vss nmos_lvt l=20n nfin=4     $ 4 fins for 1.64 fF
C1p outp l1p {1.64e-15*cspread}               $ band 2
Ns2p l2p b2 vss vss nmos_lvt l=20n nfin=8     $ 8 fins for 3.22 fF
C2p outp l2p {3.22e-15*cspread}               $ band 4; band 7 349 ps at ff 105 C floor, full swing at ss 0 C floor at 1.6 GHz
Ns0n l0n b0 vss vss nmos_lvt l=20n nfin=2     $ as Ns0p
C0n outn l0n {0.94e-15*cspread}               $ as C0p
Ns1n l1n b1 vss vss nmos_lvt l=20n nfin=4     $ as Ns1p
C1n outn l1n {1.64e-15*cspread}               $ as C1p
Ns2n l2n b2 vss vss nmos_lvt l=20n nfin=8     $ as Ns2p
C2n outn l2n {3.22e-15*cspread}               $ as C2p
* wire load
Cw1 sp vss {cwire*cspread}
Cw2 sn vss {cwire*cspread}
Cw3 l0p vss {cwire*cspread}
Cw4 l0n vss {cwire*cspread}
Cw5 l1p vss {cwire*cspread}
Cw6 l1n vss {cwire*cspread}
Cw7 l2p vss {cwire*cspread}
Cw8 l2n vss {cwire*cspread}
.ends dcell
