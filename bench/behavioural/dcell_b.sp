* dcell_b: behavioural stand-in for dcell, delay linear in bn
.subckt dcell_b inp inn outp outn bp bn b0 b1 b2 vdd vss
+ dlo=19.5p dhi=45.5p vlo=0.30 vhi=0.42 dmin=12p dmax=80p kband=0.10
+ cx=1f vsw=0.03 vr=0.02 rout=1k cin=0.4f
* band code 0..7 from the three bits at mid-swing
Bcode code vss V = u(v(b0,vss)-v(vdd,vss)/2) + 2*u(v(b1,vss)-v(vdd,vss)/2) + 4*u(v(b2,vss)-v(vdd,vss)/2)
* core delay from bn (a node so it can be probed: v(x.dly) is in ps)
Bdly dly vss V = 1e12*(1+kband*v(code,vss))*min(dmax, max(dmin, dhi + (dlo-dhi)*(v(bn,vss)-vlo)/(vhi-vlo)))
* side p: x rises when inp is above inn
Bxp vss xp I = cx*0.6931/(1e-12*v(dly,vss)) * (v(vdd,vss)*(0.5+0.5*tanh(v(inp,inn)/vsw)) - v(xp,vss))
Cxp xp vss {cx}
Bop op vss V = v(vdd,vss)*(0.5+0.5*tanh((v(xp,vss)-v(vdd,vss)/2)/vr))
Rop op outp {rout}
* side n: the mirror image
Bxn vss xn I = cx*0.6931/(1e-12*v(dly,vss)) * (v(vdd,vss)*(0.5+0.5*tanh(v(inn,inp)/vsw)) - v(xn,vss))
Cxn xn vss {cx}
Bon on vss V = v(vdd,vss)*(0.5+0.5*tanh((v(xn,vss)-v(vdd,vss)/2)/vr))
Ron on outn {rout}
* input pins: about a 3+3-fin inverter's gates
Cinp inp vss {cin}
Cinn inn vss {cin}
.ends dcell_b
