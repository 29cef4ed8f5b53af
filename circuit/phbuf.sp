* phbuf: four tapered inverters into a lane's 40 fF

.subckt phbuf in out vdd vss
* I1: input stage, 5 fins of gate (about 0.31 fF at tt): the load on the delay-cell tap
Nn1 n1 in vss vss nmos_slvt l=20n nfin=2   $ pull-down, 2 fins: the largest buffer device of a step (0.62 ps a 10 mV offset, bench sens)
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=3   $ pull-up, 3 fins (0.28 ps a 10 mV offset); 3:2 for the weaker PMOS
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
