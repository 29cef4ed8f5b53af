* Test input of tests/test_spacing.py: the leaves the spacing bench wires, as stubs
.subckt dcell inp inn outp outn bp bn b0 b1 b2 vdd vss
Nn1 outp inn sn vss nmos_rvt l=20n nfin=3
Nn2 sn bn vss vss nmos_slvt l=20n nfin=6
Np1 outp inn sp vdd pmos_rvt l=20n
+ nfin=3
C1 outp vss 1f
.ends dcell
.subckt div2 ck en q qb vdd vss
Ni1 q ck vss vss nmos_rvt l=20n nfin=1 $ a comment
xinv q qb vdd vss inv m=1
xkit vss vdd q qk BUFx2_ASAP7_75t_R
.ends div2
.subckt inv a y vdd vss
Na y a vss vss nmos_rvt l=20n nfin=1
Nb y a vdd vdd pmos_rvt l=20n nfin=1
.ends inv
.subckt div16 ck q vdd vss
Nd1 q ck vss vss nmos_rvt l=20n nfin=1
.ends div16
.subckt phbuf in out vdd vss
Nn1 out in vss vss nmos_slvt l=20n nfin=2
.ends phbuf
.subckt cpbias up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss
Nrep bp vcp vss vss nmos_slvt l=20n nfin=2
.ends cpbias
.subckt servo p7 p8 p15 p0 done rst bn w1p w1n vdd vss
Na1 ab p7 xa vss nmos_slvt l=20n nfin=2
Na2 xa p8 vss vss nmos_slvt l=20n nfin=2
Nk1 w1p tp kt vss nmos_slvt l=40n nfin=8
Nk2 w1n tn kt vss nmos_slvt l=40n nfin=8
Nkt kt bn vss vss nmos_slvt l=20n nfin=8
Cs tp tn {250e-15*cspread}
Ccp tp vss {10e-15*cspread}
.ends servo
