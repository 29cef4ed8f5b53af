* dcell: current-starved pseudo-differential delay cell with a 3-bit switched-load band.
* The architecture, section 2. outp follows inp (each side is an inverter fed from the opposite
* input), so the cell is non-inverting as a pair and tap k of the line is tap 0 delayed by k cells.
* bn (from cpbias, about Vc) starves the pull-downs, bp (its PMOS mirror) the pull-ups; raising Vc
* raises the current and shortens the delay. Band 0 (b2..b0 = 000) is the lightest load, band 7 the
* heaviest. The cross-coupled keeper makes outp and outn cross at mid-swing.
* First-cut sizes from line sweeps (twelve cells with their phase-buffer loads and the cpbias bias) at
* ss and ff, 0 and 105 C, over Vc = [0.43, 0.60] x vdd: band 0 at ss 105 C reaches 193 ps at the top
* of the range and band 7 at ff 105 C 390 ps at its floor, against the rows' 198 and 328 ps.
.subckt dcell inp inn outp outn bp bn b0 b1 b2 vdd vss
* side p: outp = not(inn)
Npsp sp bp vdd vdd pmos_slvt l=20n nfin=6     $ pull-up starve; slvt so the 0.29-0.44 V bias range sets the current; 6 fins: band 0 reaches 198 ps at ss (4 fins: 212 ps)
Npip outp inn sp vdd pmos_rvt l=20n nfin=3    $ inverter: 3 fins sets the unstarved edge (band 0 at the top of Vc) against the next cell's input load
Nnip outp inn sn vss nmos_rvt l=20n nfin=3    $ inverter, as its PMOS twin
Nnsp sn bn vss vss nmos_slvt l=20n nfin=6     $ pull-down starve on bn, mirror of the cpbias replica (2 fins there): ratio 3
* side n: outn = not(inp), identical
Npsn spn bp vdd vdd pmos_slvt l=20n nfin=6    $ as Npsp
Npin outn inp spn vdd pmos_rvt l=20n nfin=3   $ as Npip
Nnin outn inp snn vss nmos_rvt l=20n nfin=3   $ as Nnip
Nnsn snn bn vss vss nmos_slvt l=20n nfin=6    $ as Nnsp
* keeper: weak cross-coupled pair, long and one fin so it aligns the crossing without fighting the edge
Nkp1 outp outn vdd vdd pmos_rvt l=40n nfin=1   $ one fin, 2x length: weakest device that still pulls the pair to mid-swing crossing
Nkn1 outp outn vss vss nmos_rvt l=40n nfin=1   $ as Nkp1
Nkp2 outn outp vdd vdd pmos_rvt l=40n nfin=1   $ as Nkp1
Nkn2 outn outp vss vss nmos_rvt l=40n nfin=1   $ as Nkp1
* band loads: binary capacitors behind NMOS switches; switch fins scale with the capacitor so each
* branch has R_on x C near 5 ps. Steps of 0.6 fF: band 7 at ff reaches 390 ps at the floor of the range
* (0.5 fF: 343 ps; 0.3 fF: 244 ps), against 328 ps
Ns0p l0p b0 vss vss nmos_rvt l=20n nfin=1     $ 1 fin for 0.6 fF
C0p outp l0p {0.6e-15*cspread}
Ns1p l1p b1 vss vss nmos_rvt l=20n nfin=2     $ 2 fins for 1.2 fF
C1p outp l1p {1.2e-15*cspread}
Ns2p l2p b2 vss vss nmos_rvt l=20n nfin=4     $ 4 fins for 2.4 fF
C2p outp l2p {2.4e-15*cspread}
Ns0n l0n b0 vss vss nmos_rvt l=20n nfin=1     $ as Ns0p
C0n outn l0n {0.6e-15*cspread}
Ns1n l1n b1 vss vss nmos_rvt l=20n nfin=2     $ as Ns1p
C1n outn l1n {1.2e-15*cspread}
Ns2n l2n b2 vss vss nmos_rvt l=20n nfin=4     $ as Ns2p
C2n outn l2n {2.4e-15*cspread}
* wire load on every local net
Cw1 sp vss {cwire*cspread}
Cw2 sn vss {cwire*cspread}
Cw3 spn vss {cwire*cspread}
Cw4 snn vss {cwire*cspread}
Cw5 l0p vss {cwire*cspread}
Cw6 l1p vss {cwire*cspread}
Cw7 l2p vss {cwire*cspread}
Cw8 l0n vss {cwire*cspread}
Cw9 l1n vss {cwire*cspread}
Cw10 l2n vss {cwire*cspread}
.ends dcell
