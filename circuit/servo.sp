* servo: inversion servo, nulls p7 to p8 against p15 to p0 through WS1's duty
.subckt servo p7 p8 p15 p0 done rst bn w1p w1n vdd vss
* enable
Nen1 dn done vdd vdd pmos_rvt l=20n nfin=1     $ dn = !done: static, minimum
Nen2 dn done vss vss nmos_rvt l=20n nfin=1     $ as Nen1
Nrt1 rstb rst vdd vdd pmos_rvt l=20n nfin=1    $ rstb = !rst: static, minimum
Nrt2 rstb rst vss vss nmos_rvt l=20n nfin=1    $ as Nrt1
Nrs tp rstb tn vdd pmos_sram l=20n nfin=4      $ rst (the logic's vcrst) shorts tp to tn: 2.2 ns into Cs at ss 105 C, 0.3 pA off at 20 mV (DC points)
* pulse a = p7 & !p8 & done. p8x = NOR(p8, dn); ab = NAND(p7, p8x)
Na1p ia dn vdd vdd pmos_slvt l=20n nfin=2      $ static series device, 2 fins: p8x rises before a pulse
Na2p p8x p8 ia vdd pmos_slvt l=20n nfin=2      $ lane input, 2 fins as its series Na1p
Na2n p8x p8 vss vss nmos_slvt l=20n nfin=2     $ lane input, 2 fins: ends the pulse
Na4n p8x dn vss vss nmos_slvt l=20n nfin=1     $ holds p8x low while done is low
Na5p ab p7 vdd vdd pmos_slvt l=20n nfin=2      $ lane input, 2 fins
Na7p ab p8x vdd vdd pmos_slvt l=20n nfin=2     $ ends the pulse, 2 fins
Na5n ab p7 xa vss nmos_slvt l=20n nfin=2       $ lane input next to the output: starts the pulse, 2 fins
Na7n xa p8x vss vss nmos_slvt l=20n nfin=2     $ stack foot, 2 fins: on long before the pulse
Na8p a ab vdd vdd pmos_slvt l=20n nfin=2       $ a: the bottom switch's own driver, 2 fins
Na8n a ab vss vss nmos_slvt l=20n nfin=2       $ as Na8p
Na9p ad a vdd vdd pmos_slvt l=20n nfin=1       $ ad = !a: the top switch's own driver
Na9n ad a vss vss nmos_slvt l=20n nfin=1       $ 1+1 fins into the top switch's 2 fins
* pulse b = p15 & !p0 & done: a copy of pulse a
Nb1p ib dn vdd vdd pmos_slvt l=20n nfin=2      $ as Na1p
Nb2p p0x p0 ib vdd pmos_slvt l=20n nfin=2      $ as Na2p
Nb2n p0x p0 vss vss nmos_slvt l=20n nfin=2     $ as Na2n
Nb4n p0x dn vss vss nmos_slvt l=20n nfin=1     $ as Na4n
Nb5p bb p15 vdd vdd pmos_slvt l=20n nfin=2     $ as Na5p
Nb7p bb p0x vdd vdd pmos_slvt l=20n nfin=2     $ as Na7p
Nb5n bb p15 xb vss nmos_slvt l=20n nfin=2      $ as Na5n
Nb7n xb p0x vss vss nmos_slvt l=20n nfin=2     $ as Na7n
Nb8p b bb vdd vdd pmos_slvt l=20n nfin=2       $ as Na8p
Nb8n b bb vss vss nmos_slvt l=20n nfin=2       $ as Na8n
Nb9p bd b vdd vdd pmos_slvt l=20n nfin=1       $ as Na9p
Nb9n bd b vss vss nmos_slvt l=20n nfin=1       $ as Na9n
* top source: a mirror of the cells' current, cut while done is low
Nbm pd bn be vss nmos_slvt l=20n nfin=2        $ pump reference off bn: follows the cells' current
Nbe be done vss vss nmos_slvt l=20n nfin=2     $ enable in the reference branch: takes no headroom from top
Npd pd pd vdd vdd pmos_slvt l=40n nfin=2       $ 40 nm diode of the mirror
Nts top pd vdd vdd pmos_slvt l=40n nfin=4      $ 2x the reference, 14-28 uA over the corners: what a 2-fin rvt switch passes in saturation at ss
* H-bridge of saturated switches: top and bot sit at the switches' own gate drive, whatever tp and tn
Nsa1 top ad tp vdd pmos_rvt l=20n nfin=2       $ rvt, 2 fins: saturated, top near 0.52 V at ss, so tp - tn leaves top alone (leak)
Nsa2 tn a bot vss nmos_lvt l=20n nfin=1        $ lvt 1 fin: saturated, bot near 0.15 V at ss; 0.26 ps a 10 mV; a second fin adds to bot's charge (leak)
Nsb1 top bd tn vdd pmos_rvt l=20n nfin=2       $ as Nsa1
Nsb2 tp b bot vss nmos_lvt l=20n nfin=1        $ as Nsa2
* dump: top to bot while neither pulse; ds = NAND(ab, bb), symmetric in a and b
Ndg1 ds ab vdd vdd pmos_slvt l=20n nfin=1      $ minimum: the dump's edges only move charge common to A and B
Ndg2 ds bb vdd vdd pmos_slvt l=20n nfin=1      $ as Ndg1
Ndg3 ds ab xd vss nmos_slvt l=20n nfin=1       $ as Ndg1
Ndg4 xd bb vss vss nmos_slvt l=20n nfin=1      $ as Ndg1
Ndp top ds bot vdd pmos_rvt l=20n nfin=2       $ as the top switches: top idles where it works
* bottom sink: its gates on tp and tn set the common mode; no DC path off either node
Nc1 bot tp ce vss nmos_lvt l=20n nfin=1        $ lvt 1 fin a side: common mode near 0.4 V, room for the pair's tail below
Nc2 bot tn ce vss nmos_lvt l=20n nfin=1        $ as Nc1
Nce ce done vss vss nmos_slvt l=20n nfin=4     $ enable, 4 fins: a few mV of headroom; off, bot floats and tp, tn keep their charge
* actuator: a pair in weak inversion on WS1's outputs, tail from bn (cut with bn in standby)
Nkp w1p tp kt vss nmos_slvt l=40n nfin=8       $ 8 fins a side: weak inversion, most gm per current; its offset times G/I is an offset of the loop
Nkn w1n tn kt vss nmos_slvt l=40n nfin=8       $ as Nkp
Nkt kt bn vss vss nmos_slvt l=20n nfin=8       $ tail, 8 fins on bn: K 330-520 ps/V, so G stays under a tenth of I K at ff
* the tail's current given back to WS1's outputs: a sink common to both slows their rises alike (4.5 ps on p0 to p1)
Nkr kr bn vss vss nmos_slvt l=20n nfin=2       $ a quarter replica of the tail: 15 uA of the 60 at tt
Npr kr kr vdd vdd pmos_slvt l=20n nfin=2       $ its diode
Nsp w1p kr vdd vdd pmos_slvt l=20n nfin=4      $ twice the diode: half the tail into w1p
Nsn w1n kr vdd vdd pmos_slvt l=20n nfin=4      $ as Nsp, into w1n
Cs tp tn {250e-15*cspread}                     $ a_s = I K / Cs in 0.01-0.05 at every corner; holds tp - tn in standby
Ccp tp vss {10e-15*cspread}                    $ common-mode capacitor: holds the common mode through a pulse
Ccn tn vss {10e-15*cspread}                    $ as Ccp
* wire load on every local net
Cw1 dn vss {cwire*cspread}
Cw2 rstb vss {cwire*cspread}
Cw3 tp vss {cwire*cspread}
Cw4 tn vss {cwire*cspread}
Cw5 ia vss {cwire*cspread}
Cw6 p8x vss {cwire*cspread}
Cw7 ab vss {cwire*cspread}
Cw8 xa vss {cwire*cspread}
Cw9 a vss {cwire*cspread}
Cw10 ad vss {cwire*cspread}
Cw11 ib vss {cwire*cspread}
Cw12 p0x vss {cwire*cspread}
Cw13 bb vss {cwire*cspread}
Cw14 xb vss {cwire*cspread}
Cw15 b vss {cwire*cspread}
Cw16 bd vss {cwire*cspread}
Cw17 pd vss {cwire*cspread}
Cw18 be vss {cwire*cspread}
Cw19 top vss {cwire*cspread}
Cw20 bot vss {cwire*cspread}
Cw21 ds vss {cwire*cspread}
Cw22 xd vss {cwire*cspread}
Cw24 kt vss {cwire*cspread}
Cw25 kr vss {cwire*cspread}
Cw23 ce vss {cwire*cspread}
.ends servo
