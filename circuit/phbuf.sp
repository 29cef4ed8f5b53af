* phbuf: phase buffer of Haktap (the architecture, sections 1 and 2).
*
* Ports: in out vdd vss
*   in  : one delay-cell tap (or its complement); the buffer's first gate is the only load it puts there.
*   out : a phase output p0..p15 (or a dummy d8, d8b, d9, d9b): 40 fF of lane wiring ({cphase}) plus one
*         flip-flop pin (about 0.5 fF).
*
* Four inverters, non-inverting, tapered by about 3x a stage up to a last stage sized for the edge:
*   in -> I1 (2n/3p) -> n1 -> I2 (7n/10p) -> n2 -> I3 (18n/24p) -> n3 -> I4 (48n/62p) -> out
* All devices slvt at minimum length: the strongest flavour gives the 15 ps edge with the fewest fins, so
* the least gate and drain charge per cycle (power: 20 copies share 1.6 mW at 2.4 GHz). In standby the 20
* copies hold static levels; slvt leakage then is about 2 nA a fin at tt, some 2 uW for all 20.
*
* Sizing (bench/phbuf.sp at tt, ss and ff):
*   - I1 is as small as the input budget allows: 5 fins are about 0.3 fF of gate (<= 0.5 fF at every
*     corner), so the delay line sees the least load.
*   - I4 is set by the output edge: 48/62 fins give about 14 ps 20-80 % into 40.5 fF at ss, 105 C.
*   - I2, I3 taper between them at a fanout of about 3, so the inner edges stay near the input's.
*   - P/N ratios are chosen so that the rise and fall delays through the chain match (duty preserved:
*     p8..p15 are the complements of p0..p7). PMOS is weaker than NMOS by 10-20 %; the alternating
*     stages cancel most of that, and I2's and I4's PMOS are trimmed by a fin or two to null the rest
*     at tt; the corners stay within 0.2 ps.

.subckt phbuf in out vdd vss
* I1: input stage, 5 fins of gate (about 0.31 fF at tt): the load on the delay-cell tap
Nn1 n1 in vss vss nmos_slvt l=20n nfin=2   $ smallest pull-down that keeps I1's edge into I2 near 12 ps
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=3   $ 3:2 for the weaker PMOS; together with I2 sets the skew
* I2: fanout about 3.4 from I1
Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=7   $ taper x3.5
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=10  $ 10 (not 9): skew trim, +1 fin moves rise-fall by -0.5 ps
* I3: fanout about 2.5 from I2
Nn3 n3 n2 vss vss nmos_slvt l=20n nfin=18  $ taper x2.6
Np3 n3 n2 vdd vdd pmos_slvt l=20n nfin=24  $ 4:3 ratio of the inner stages
* I4: output stage into 40.5 fF; fanout about 6 from I3 (the edge, not the delay, sets it)
Nn4 out n3 vss vss nmos_slvt l=20n nfin=48 $ falling edge about 12 ps 20-80 % at ss
Np4 out n3 vdd vdd pmos_slvt l=20n nfin=62 $ rising edge about 14 ps at ss; 62 (not 64) nulls the skew
* wire load on each local net
Cw1 n1 vss {cwire*cspread}
Cw2 n2 vss {cwire*cspread}
Cw3 n3 vss {cwire*cspread}
.ends phbuf
