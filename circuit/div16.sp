* div16: ripple of four toggle stages, ck/16
.subckt div16 ck q vdd vss
* stage 1: clock ck, output y1 (rises on every second rising edge of ck)
* local inverted clock
Nt1cp cb1 ck vdd vdd pmos_rvt l=20n nfin=1
Nt1cn cb1 ck vss vss nmos_rvt l=20n nfin=1
* master, transparent while ck low: a1 = not D = not yb1
Nt1m1 p1m yb1 vdd vdd pmos_rvt l=20n nfin=1
Nt1m2 a1 ck p1m vdd pmos_rvt l=20n nfin=1
Nt1m3 a1 cb1 n1m vss nmos_rvt l=20n nfin=1
Nt1m4 n1m yb1 vss vss nmos_rvt l=20n nfin=1
* master keeper, on while ck high
Nt1i1 ab1 a1 vdd vdd pmos_rvt l=20n nfin=1
Nt1i2 ab1 a1 vss vss nmos_rvt l=20n nfin=1
Nt1k1 p1k ab1 vdd vdd pmos_rvt l=20n nfin=1
Nt1k2 a1 cb1 p1k vdd pmos_rvt l=20n nfin=1
Nt1k3 a1 ck n1k vss nmos_rvt l=20n nfin=1
Nt1k4 n1k ab1 vss vss nmos_rvt l=20n nfin=1
* slave, transparent while ck high: y1 = not a1
Nt1s1 p1s a1 vdd vdd pmos_rvt l=20n nfin=1
Nt1s2 y1 cb1 p1s vdd pmos_rvt l=20n nfin=1
Nt1s3 y1 ck n1s vss nmos_rvt l=20n nfin=1
Nt1s4 n1s a1 vss vss nmos_rvt l=20n nfin=1
* slave keeper, on while ck low; yb1 = not y1 is the fed-back D
Nt1j1 yb1 y1 vdd vdd pmos_rvt l=20n nfin=1
Nt1j2 yb1 y1 vss vss nmos_rvt l=20n nfin=1
Nt1l1 p1l yb1 vdd vdd pmos_rvt l=20n nfin=1
Nt1l2 y1 ck p1l vdd pmos_rvt l=20n nfin=1
Nt1l3 y1 cb1 n1l vss nmos_rvt l=20n nfin=1
Nt1l4 n1l yb1 vss vss nmos_rvt l=20n nfin=1
* stage 2: clock y1, output y2 (rises on every second rising edge of y1)
* local inverted clock
Nt2cp cb2 y1 vdd vdd pmos_rvt l=20n nfin=1
Nt2cn cb2 y1 vss vss nmos_rvt l=20n nfin=1
* master, transparent while y1 low: a2 = not D = not yb2
Nt2m1 p2m yb2 vdd vdd pmos_rvt l=20n nfin=1
Nt2m2 a2 y1 p2m vdd pmos_rvt l=20n nfin=1
Nt2m3 a2 cb2 n2m vss nmos_rvt l=20n nfin=1
Nt2m4 n2m yb2 vss vss nmos_rvt l=20n nfin=1
* master keeper, on while y1 high
Nt2i1 ab2 a2 vdd vdd pmos_rvt l=20n nfin=1
Nt2i2 ab2 a2 vss vss nmos_rvt l=20n nfin=1
Nt2k1 p2k ab2 vdd vdd pmos_rvt l=20n nfin=1
Nt2k2 a2 cb2 p2k vdd pmos_rvt l=20n nfin=1
Nt2k3 a2 y1 n2k vss nmos_rvt l=20n nfin=1
Nt2k4 n2k ab2 vss vss nmos_rvt l=20n nfin=1
* slave, transparent while y1 high: y2 = not a2
Nt2s1 p2s a2 vdd vdd pmos_rvt l=20n nfin=1
Nt2s2 y2 cb2 p2s vdd pmos_rvt l=20n nfin=1
Nt2s3 y2 y1 n2s vss nmos_rvt l=20n nfin=1
Nt2s4 n2s a2 vss vss nmos_rvt l=20n nfin=1
* slave keeper, on while y1 low; yb2 = not y2 is the fed-back D
Nt2j1 yb2 y2 vdd vdd pmos_rvt l=20n nfin=1
Nt2j2 yb2 y2 vss vss nmos_rvt l=20n nfin=1
Nt2l1 p2l yb2 vdd vdd pmos_rvt l=20n nfin=1
Nt2l2 y2 y1 p2l vdd pmos_rvt l=20n nfin=1
Nt2l3 y2 cb2 n2l vss nmos_rvt l=20n nfin=1
Nt2l4 n2l yb2 vss vss nmos_rvt l=20n nfin=1
* stage 3: clock y2, output y3 (rises on every second rising edge of y2)
* local inverted clock
Nt3cp cb3 y2 vdd vdd pmos_rvt l=20n nfin=1
Nt3cn cb3 y2 vss vss nmos_rvt l=20n nfin=1
* master, transparent while y2 low: a3 = not D = not yb3
Nt3m1 p3m yb3 vdd vdd pmos_rvt l=20n nfin=1
Nt3m2 a3 y2 p3m vdd pmos_rvt l=20n nfin=1
Nt3m3 a3 cb3 n3m vss nmos_rvt l=20n nfin=1
Nt3m4 n3m yb3 vss vss nmos_rvt l=20n nfin=1
* master keeper, on while y2 high
Nt3i1 ab3 a3 vdd vdd pmos_rvt l=20n nfin=1
Nt3i2 ab3 a3 vss vss nmos_rvt l=20n nfin=1
Nt3k1 p3k ab3 vdd vdd pmos_rvt l=20n nfin=1
Nt3k2 a3 cb3 p3k vdd pmos_rvt l=20n nfin=1
Nt3k3 a3 y2 n3k vss nmos_rvt l=20n nfin=1
Nt3k4 n3k ab3 vss vss nmos_rvt l=20n nfin=1
* slave, transparent while y2 high: y3 = not a3
Nt3s1 p3s a3 vdd vdd pmos_rvt l=20n nfin=1
Nt3s2 y3 cb3 p3s vdd pmos_rvt l=20n nfin=1
Nt3s3 y3 y2 n3s vss nmos_rvt l=20n nfin=1
Nt3s4 n3s a3 vss vss nmos_rvt l=20n nfin=1
* slave keeper, on while y2 low; yb3 = not y3 is the fed-back D
Nt3j1 yb3 y3 vdd vdd pmos_rvt l=20n nfin=1
Nt3j2 yb3 y3 vss vss nmos_rvt l=20n nfin=1
Nt3l1 p3l yb3 vdd vdd pmos_rvt l=20n nfin=1
Nt3l2 y3 y2 p3l vdd pmos_rvt l=20n nfin=1
Nt3l3 y3 cb3 n3l vss nmos_rvt l=20n nfin=1
Nt3l4 n3l yb3 vss vss nmos_rvt l=20n nfin=1
* stage 4: clock y3, output y4 (rises on every second rising edge of y3)
* local inverted clock
Nt4cp cb4 y3 vdd vdd pmos_rvt l=20n nfin=1
Nt4cn cb4 y3 vss vss nmos_rvt l=20n nfin=1
* master, transparent while y3 low: a4 = not D = not yb4
Nt4m1 p4m yb4 vdd vdd pmos_rvt l=20n nfin=1
Nt4m2 a4 y3 p4m vdd pmos_rvt l=20n nfin=1
Nt4m3 a4 cb4 n4m vss nmos_rvt l=20n nfin=1
Nt4m4 n4m yb4 vss vss nmos_rvt l=20n nfin=1
* master keeper, on while y3 high
Nt4i1 ab4 a4 vdd vdd pmos_rvt l=20n nfin=1
Nt4i2 ab4 a4 vss vss nmos_rvt l=20n nfin=1
Nt4k1 p4k ab4 vdd vdd pmos_rvt l=20n nfin=1
Nt4k2 a4 cb4 p4k vdd pmos_rvt l=20n nfin=1
Nt4k3 a4 y3 n4k vss nmos_rvt l=20n nfin=1
Nt4k4 n4k ab4 vss vss nmos_rvt l=20n nfin=1
* slave, transparent while y3 high: y4 = not a4
Nt4s1 p4s a4 vdd vdd pmos_rvt l=20n nfin=1
Nt4s2 y4 cb4 p4s vdd pmos_rvt l=20n nfin=1
Nt4s3 y4 y3 n4s vss nmos_rvt l=20n nfin=1
Nt4s4 n4s a4 vss vss nmos_rvt l=20n nfin=1
* slave keeper, on while y3 low; yb4 = not y4 is the fed-back D
Nt4j1 yb4 y4 vdd vdd pmos_rvt l=20n nfin=1
Nt4j2 yb4 y4 vss vss nmos_rvt l=20n nfin=1
Nt4l1 p4l yb4 vdd vdd pmos_rvt l=20n nfin=1
Nt4l2 y4 y3 p4l vdd pmos_rvt l=20n nfin=1
Nt4l3 y4 cb4 n4l vss nmos_rvt l=20n nfin=1
Nt4l4 n4l yb4 vss vss nmos_rvt l=20n nfin=1
* output: two inverters, 1 then 2 fins, keep the logic's clock load off stage 4's loop
Nop1 o1 y4 vdd vdd pmos_rvt l=20n nfin=1
Non1 o1 y4 vss vss nmos_rvt l=20n nfin=1
Nop2 q o1 vdd vdd pmos_rvt l=20n nfin=2
Non2 q o1 vss vss nmos_rvt l=20n nfin=2
* wire load on every local net
Ccb1 cb1 vss {cwire*cspread}
Ca1 a1 vss {cwire*cspread}
Cab1 ab1 vss {cwire*cspread}
Cy1 y1 vss {cwire*cspread}
Cyb1 yb1 vss {cwire*cspread}
Cp1m p1m vss {cwire*cspread}
Cn1m n1m vss {cwire*cspread}
Cp1k p1k vss {cwire*cspread}
Cn1k n1k vss {cwire*cspread}
Cp1s p1s vss {cwire*cspread}
Cn1s n1s vss {cwire*cspread}
Cp1l p1l vss {cwire*cspread}
Cn1l n1l vss {cwire*cspread}
Ccb2 cb2 vss {cwire*cspread}
Ca2 a2 vss {cwire*cspread}
Cab2 ab2 vss {cwire*cspread}
Cy2 y2 vss {cwire*cspread}
Cyb2 yb2 vss {cwire*cspread}
Cp2m p2m vss {cwire*cspread}
Cn2m n2m vss {cwire*cspread}
Cp2k p2k vss {cwire*cspread}
Cn2k n2k vss {cwire*cspread}
Cp2s p2s vss {cwire*cspread}
Cn2s n2s vss {cwire*cspread}
Cp2l p2l vss {cwire*cspread}
Cn2l n2l vss {cwire*cspread}
Ccb3 cb3 vss {cwire*cspread}
Ca3 a3 vss {cwire*cspread}
Cab3 ab3 vss {cwire*cspread}
Cy3 y3 vss {cwire*cspread}
Cyb3 yb3 vss {cwire*cspread}
Cp3m p3m vss {cwire*cspread}
Cn3m n3m vss {cwire*cspread}
Cp3k p3k vss {cwire*cspread}
Cn3k n3k vss {cwire*cspread}
Cp3s p3s vss {cwire*cspread}
Cn3s n3s vss {cwire*cspread}
Cp3l p3l vss {cwire*cspread}
Cn3l n3l vss {cwire*cspread}
Ccb4 cb4 vss {cwire*cspread}
Ca4 a4 vss {cwire*cspread}
Cab4 ab4 vss {cwire*cspread}
Cy4 y4 vss {cwire*cspread}
Cyb4 yb4 vss {cwire*cspread}
Cp4m p4m vss {cwire*cspread}
Cn4m n4m vss {cwire*cspread}
Cp4k p4k vss {cwire*cspread}
Cn4k n4k vss {cwire*cspread}
Cp4s p4s vss {cwire*cspread}
Cn4s n4s vss {cwire*cspread}
Cp4l p4l vss {cwire*cspread}
Cn4l n4l vss {cwire*cspread}
Co1 o1 vss {cwire*cspread}
.ends div16
