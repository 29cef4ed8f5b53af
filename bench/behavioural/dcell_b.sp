* dcell_b: behavioural stand-in for dcell, the voltage-controlled delay cell (the architecture,
* sections 1-2). Same ports as the transistor cell; used to close the loop before the transistors.
*
* Ports: inp inn outp outn bp bn b0 b1 b2 vdd vss
*   outp follows inp (non-inverting as a pair); bn sets the delay (about Vc); bp is read by nothing.
*
* Each side is the starved inverter reduced to its equation: a current g x (target - v(x)) charges an
* internal capacitor cx, the target being the rail chosen by the sign of the differential input, so x
* is a first-order lag with time constant tau = cx/g; a tanh restorer squares x at mid-swing and drives
* the output through rout. The cell's delay is tau ln 2 plus the restorer's and rout's share.
*   d(bn)  : core delay, linear in bn from dhi at vlo to dlo at vhi (45 ps at 0.30 V to 20 ps at
*            0.42 V, the brief's 20-45 ps a cell over the [0.43, 0.60] x vdd control range), clamped to
*            [dmin, dmax] outside it so the cell never stops or races when Vc is off its range.
*   band   : the code b2 b1 b0 scales the capacitor by (1 + kband x code), as the switched loads do;
*            band 0 is the lightest (fastest).
* Measured at tt (dcell_b_delay.sp; README, "dcell_b"), twelve cells with tap loads, band 0: 45.8 to
* 20.3 ps a cell over bn 0.30-0.42 V at fref 1.6 GHz, 43.7 to 20.3 ps at 2.4 GHz (x does not settle
* fully within half a period at the slow end); Kdl over eight cells 1.4-1.7 ns/V.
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
* input pins: about the transistor cell's 3+3-fin inverter gates
Cinp inp vss {cin}
Cinn inn vss {cin}
.ends dcell_b
