* cpbias: self-symmetric charge pump, cell bias, clamp comparators and reset
.subckt cpbias up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss
* --- enable inverter
Nei1 enb bias_en vdd vdd pmos_rvt l=20n nfin=1     $ logic inverter, minimum
Nei2 enb bias_en vss vss nmos_rvt l=20n nfin=1     $ logic inverter, minimum
* --- ladder: vc_top, guards, vc_floor; 50 uA, 3.4 kOhm at vtop, so the reset settles in 2 ns
Rl1 vdd vtop {5.6e3*rspread}                       $ vc_top = 0.60 vdd (with Rl2a-c, Rl3); 56k gave a 15-20 ns reset
Rl2a vtop th_hi {357*rspread}                      $ guard: 15 % of the range below vc_top (vcmon's vc_hi threshold)
Rl2b th_hi th_lo {1666*rspread}                    $ the middle 70 % of the range
Rl2c th_lo vflr {357*rspread}                      $ guard: 15 % above vc_floor (vcmon's vc_lo threshold)
Rl3 vflr lb {6020*rspread}                         $ vc_floor = 0.43 vdd
Nlen lb bias_en vss vss nmos_rvt l=20n nfin=40     $ ladder enable; 40 fins keep its drop under 1 mV at 50 uA
* --- replica and cell bias
Nrep bp vcp rx vss nmos_slvt l=20n nfin=2          $ replica at Vc: sets I(Vc) for the cells and, through bni, the pump
Nren rx bias_en vss vss nmos_rvt l=20n nfin=8      $ enable in the replica's source; 8 fins so its drop (< 5 mV) barely shifts I(Vc)
Nbpd bp bp vdd vdd pmos_slvt l=60n nfin=4          $ diode making bp; 60 nm against the cells' rails' 40: the rails gain current at low Vc (ss 0 C) more than at high
Nbpo bp bias_en vdd vdd pmos_rvt l=20n nfin=1      $ standby: bp to vdd, pull-ups off
Nbpm bn bp vdd vdd pmos_slvt l=60n nfin=4          $ mirror of I(Vc) into the bn diode, as Nbpd
Nbnd bn bn vss vss nmos_slvt l=80n nfin=4          $ diode making bn; 80 nm against the rails' 60, as Nbpd
Nbpi bni bp vdd vdd pmos_slvt l=60n nfin=4          $ copy of Nbpd: I(Vc) into bni
Nbni bni bni vss vss nmos_slvt l=20n nfin=2        $ the old 2-fin 20 nm bn diode: the pump rails, OTA tail and clamp tails keep their currents
Nbnio bni enb vss vss nmos_rvt l=20n nfin=1        $ standby: bni to vss
Cbni bni vss {5e-15*cspread}                       $ as Cbn
Nbno bn enb vss vss nmos_rvt l=20n nfin=1          $ standby: bn to vss, pull-downs off
Cbp bp vdd {5e-15*cspread}                         $ holds bp against kickback; 5 fF for the bias pole (DR-6): 10 fF gave 0.30 ns at ss
Cbn bn vss {5e-15*cspread}                         $ as Cbp
* --- band code
Nb0p b0b b0 vdd vdd pmos_rvt l=20n nfin=1         $ logic inverters, minimum
Nb0n b0b b0 vss vss nmos_rvt l=20n nfin=1          $ logic inverter, minimum
Nb1p b1b b1 vdd vdd pmos_rvt l=20n nfin=1          $ logic inverter, minimum
Nb1n b1b b1 vss vss nmos_rvt l=20n nfin=1          $ logic inverter, minimum
Nb2p b2b b2 vdd vdd pmos_rvt l=20n nfin=1          $ logic inverter, minimum
Nb2n b2b b2 vss vss nmos_rvt l=20n nfin=1          $ logic inverter, minimum
* --- symmetric rails
Nrs vbnn bni vss vss nmos_slvt l=20n nfin=5         $ rail current 2.5 I(Vc) (5 fins against the 2-fin bni diode): sets the pump current, a = 0.17-0.29
Nrt vbnp og vdd vdd pmos_rvt l=80n nfin=40         $ top source driven by the OTA; 8x Nrs so the OTA rests near balance
Nrto og bias_en vdd vdd pmos_rvt l=20n nfin=1      $ standby: top source off
Crp vbnp vss {1e-12*cspread}                       $ reservoir, 3x the loop capacitor (100 fF collapsed in acquisition)
Crn vbnn vss {1e-12*cspread}                       $ as Crp
* rail string: replica gates always on, up half vbnp to x, down half x to vbnn; the OTA holds x at vcp,
* so both halves carry the rail current at the switches' own terminal voltages and up matches down.
* I_pump = 2.5 I(Vc) x 8 / (6 + b): band legs add fins, a step of about r = 1.12 (r^7 = 1 + 7/6), as the line's Kdl
Nsu0 vbnp vdd x vss nmos_lvt l=20n nfin=6          $ base, 6 fins: pump current 1.33x the rail current in band 0
Nsu0p vbnp vss x vdd pmos_lvt l=20n nfin=6         $ as Nsu0
Nsu1 vbnp b0 x vss nmos_lvt l=20n nfin=1           $ band leg b0: 1 fin
Nsu1p vbnp b0b x vdd pmos_lvt l=20n nfin=1         $ PMOS of the leg, as its NMOS
Nsu2 vbnp b1 x vss nmos_lvt l=20n nfin=2           $ band leg b1: 2 fins
Nsu2p vbnp b1b x vdd pmos_lvt l=20n nfin=2         $ PMOS of the leg, as its NMOS
Nsu4 vbnp b2 x vss nmos_lvt l=20n nfin=4           $ band leg b2: 4 fins
Nsu4p vbnp b2b x vdd pmos_lvt l=20n nfin=4         $ PMOS of the leg, as its NMOS
Nsd0 x vdd vbnn vss nmos_lvt l=20n nfin=6          $ down half, as the up half
Nsd0p x vss vbnn vdd pmos_lvt l=20n nfin=6         $ down half, as its up twin
Nsd1 x b0 vbnn vss nmos_lvt l=20n nfin=1           $ down half, as its up twin
Nsd1p x b0b vbnn vdd pmos_lvt l=20n nfin=1         $ down half, as its up twin
Nsd2 x b1 vbnn vss nmos_lvt l=20n nfin=2           $ down half, as its up twin
Nsd2p x b1b vbnn vdd pmos_lvt l=20n nfin=2         $ down half, as its up twin
Nsd4 x b2 vbnn vss nmos_lvt l=20n nfin=4           $ down half, as its up twin
Nsd4p x b2b vbnn vdd pmos_lvt l=20n nfin=4         $ down half, as its up twin
* OTA: holds z (x plus the overlap correction) at vcp through the top source
Noa1 og vcp ot vss nmos_slvt l=80n nfin=8          $ input, vcp side; slvt for the 0.29 V common mode at ss, 4x length for gain
Noa2 od z ot vss nmos_slvt l=80n nfin=8            $ input, z side
Nol1 od od vdd vdd pmos_rvt l=80n nfin=8           $ mirror diode
Nol2 og od vdd vdd pmos_rvt l=80n nfin=8           $ mirror output
Not1 ot bni otx vss nmos_slvt l=20n nfin=4          $ tail on bni: its current follows I(Vc), as Nrs
Not2 otx bias_en vss vss nmos_rvt l=20n nfin=8     $ tail enable, wide: its drop stays under the tail's headroom
Rz og ogz {10e3*rspread}                           $ servo zero: the rails' common mode integrates Nrt - Nrs
Cog ogz vdd {100e-15*cspread}                      $ servo's dominant pole (5 fF alone rang for 15 ns)
* --- switch drivers: NMOS gates by NOR, PMOS gates by NAND, straight from the detector's pairs;
* a clamp flag blocks its direction (cl_hi blocks up, cl_lo blocks down)
Nga1 upg upb ga1 vdd pmos_lvt l=20n nfin=8         $ NOR pull-up, 2 in series: 8 fins for an edge of a few ps into the 8-fin gate
Nga2 ga1 cl_hi vdd vdd pmos_lvt l=20n nfin=8       $ clamp input in series: as Nga1
Nga3 upg upb vss vss nmos_lvt l=20n nfin=4         $ NOR pull-down: 4 fins, each alone pulls down (half the series pair's 8)
Nga4 upg cl_hi vss vss nmos_lvt l=20n nfin=4       $ clamp input: as Nga3
Ngb1 upgb up gb1 vss nmos_lvt l=20n nfin=6         $ NAND pull-down, 2 in series: 6 fins for a few-ps edge into the 8-fin PMOS gate
Ngb2 gb1 nclhi vss vss nmos_lvt l=20n nfin=6       $ clamp input in series: as Ngb1
Ngb3 upgb up vdd vdd pmos_lvt l=20n nfin=3         $ NAND pull-up: 3 fins, each alone pulls up (half the series pair's 6)
Ngb4 upgb nclhi vdd vdd pmos_lvt l=20n nfin=3      $ clamp input: as Ngb3
Ngc1 dng dnb gc1 vdd pmos_lvt l=20n nfin=8         $ down drivers, as the up drivers: as Nga1
Ngc2 gc1 cl_lo vdd vdd pmos_lvt l=20n nfin=8       $ as Nga2
Ngc3 dng dnb vss vss nmos_lvt l=20n nfin=4         $ as Nga3
Ngc4 dng cl_lo vss vss nmos_lvt l=20n nfin=4       $ as Nga4
Ngd1 dngb dn gd1 vss nmos_lvt l=20n nfin=6         $ as Ngb1
Ngd2 gd1 ncllo vss vss nmos_lvt l=20n nfin=6       $ as Ngb2
Ngd3 dngb dn vdd vdd pmos_lvt l=20n nfin=3         $ as Ngb3
Ngd4 dngb ncllo vdd vdd pmos_lvt l=20n nfin=3      $ as Ngb4
* overlap replica's drivers: AND(up, dn), one copy of the main driver for each replica switch; the second
* input's device in parallel is 1 fin, so the edges follow the main driver's
Nge1 ovu upb ge1 vdd pmos_lvt l=20n nfin=8         $ as Nga1
Nge2 ge1 dnb vdd vdd pmos_lvt l=20n nfin=8         $ second input in series: as Nga2
Nge3 ovu upb vss vss nmos_lvt l=20n nfin=4         $ as Nga3
Nge4 ovu dnb vss vss nmos_lvt l=20n nfin=1         $ second input, minimum
Ngf1 ovub up gf1 vss nmos_lvt l=20n nfin=6         $ as Ngb1
Ngf2 gf1 dn vss vss nmos_lvt l=20n nfin=6          $ second input in series: as Ngb2
Ngf3 ovub up vdd vdd pmos_lvt l=20n nfin=3         $ as Ngb3
Ngf4 ovub dn vdd vdd pmos_lvt l=20n nfin=1         $ second input, minimum
Ngg1 ovd dnb gg1 vdd pmos_lvt l=20n nfin=8         $ as Ngc1
Ngg2 gg1 upb vdd vdd pmos_lvt l=20n nfin=8         $ as Nge2
Ngg3 ovd dnb vss vss nmos_lvt l=20n nfin=4         $ as Nge3
Ngg4 ovd upb vss vss nmos_lvt l=20n nfin=1         $ second input, minimum
Ngh1 ovdb dn gh1 vss nmos_lvt l=20n nfin=6         $ as Ngd1
Ngh2 gh1 up vss vss nmos_lvt l=20n nfin=6          $ as Ngf2
Ngh3 ovdb dn vdd vdd pmos_lvt l=20n nfin=3         $ as Ngf3
Ngh4 ovdb up vdd vdd pmos_lvt l=20n nfin=1         $ second input, minimum
* --- pump switches: identical transmission gates at the same terminal voltages
Nupn vbnp upg vcp vss nmos_lvt l=20n nfin=8        $ up switch NMOS: lvt keeps both devices of a gate above threshold over the range
Nupp vbnp upgb vcp vdd pmos_lvt l=20n nfin=8       $ up switch PMOS; 8 fins against the string's 10: 43-86 uA in band 0 at tt
Ndnn vcp dng vbnn vss nmos_lvt l=20n nfin=8        $ down switch NMOS, same as the up switch
Ndnp vcp dngb vbnn vdd pmos_lvt l=20n nfin=8       $ down switch PMOS
* --- overlap replica: the same switches pulsed by AND(up, dn) into z; its net charge each cycle flows
* through Rzx, so z - x moves the rails against it until the charge of the overlap is nulled (R3-11)
Nrun vbnp ovu z vss nmos_lvt l=20n nfin=8          $ copy of the up switch
Nrup vbnp ovub z vdd pmos_lvt l=20n nfin=8
Nrdn z ovd vbnn vss nmos_lvt l=20n nfin=8          $ copy of the down switch
Nrdp z ovdb vbnn vdd pmos_lvt l=20n nfin=8
Rzx x z {100e3*rspread}                            $ the servo's gain: 100 kOhm turns the replica's 50-100 nA into mV on the rails
Czx z x {100e-15*cspread}                          $ holds z through a pulse; 100 fF: the servo settles in about 5 cycles (160 fF: 8)
* --- clamp comparators: pair with diode loads, mirrored to a push-pull output (no systematic offset
* from the tail); cl_lo high when vcp is at or below vc_floor, cl_hi at or above vc_top
Nkl1 kla vcp klt vss nmos_slvt l=20n nfin=4        $ input pair, slvt for the 0.29 V common mode at ss; gates only on vcp
Nkl2 klb vflr klt vss nmos_slvt l=20n nfin=4
Nkl3 kla kla vdd vdd pmos_slvt l=80n nfin=4        $ diode loads; 4x length: offsets near 1.3 mV at tt (20 nm: 3 mV)
Nkl4 klb klb vdd vdd pmos_slvt l=80n nfin=4
Nkl5 klt bni vss vss nmos_slvt l=20n nfin=4         $ tail 2 I(Vc) on bni: off in standby
Nkl6 klc kla vdd vdd pmos_slvt l=80n nfin=4        $ mirror of the vcp side into the NMOS diode
Nkl7 klc klc vss vss nmos_slvt l=80n nfin=4
Nkl8 klo klb vdd vdd pmos_slvt l=80n nfin=4        $ mirror of the vc_floor side: klo high when vcp is below it
Nkl9 klo klc vss vss nmos_slvt l=80n nfin=4
Nkl0 klo enb vss vss nmos_rvt l=20n nfin=1         $ standby: flag low
Nkla ncllo klo vdd vdd pmos_lvt l=20n nfin=2       $ full-swing buffers
Nklb ncllo klo vss vss nmos_lvt l=20n nfin=2
Nklc cl_lo ncllo vdd vdd pmos_lvt l=20n nfin=2
Nkld cl_lo ncllo vss vss nmos_lvt l=20n nfin=2
Nkh1 kha vcp kht vss nmos_slvt l=20n nfin=4        $ upper comparator, as the lower one
Nkh2 khb vtop kht vss nmos_slvt l=20n nfin=4
Nkh3 kha kha vdd vdd pmos_slvt l=80n nfin=4
Nkh4 khb khb vdd vdd pmos_slvt l=80n nfin=4
Nkh5 kht bni vss vss nmos_slvt l=20n nfin=4
Nkh6 khc khb vdd vdd pmos_slvt l=80n nfin=4        $ mirror of the vc_top side into the NMOS diode
Nkh7 khc khc vss vss nmos_slvt l=80n nfin=4
Nkh8 kho kha vdd vdd pmos_slvt l=80n nfin=4        $ mirror of the vcp side: kho high when vcp is above vc_top
Nkh9 kho khc vss vss nmos_slvt l=80n nfin=4
Nkh0 kho enb vss vss nmos_rvt l=20n nfin=1         $ standby: flag low
Nkha nclhi kho vdd vdd pmos_lvt l=20n nfin=2       $ full-swing buffers
Nkhb nclhi kho vss vss nmos_lvt l=20n nfin=2
Nkhc cl_hi nclhi vdd vdd pmos_lvt l=20n nfin=2
Nkhd cl_hi nclhi vss vss nmos_lvt l=20n nfin=2
* --- reset to vc_top
Nri1 rstb vcrst vdd vdd pmos_rvt l=20n nfin=1      $ logic inverter, minimum
Nri2 rstb vcrst vss vss nmos_rvt l=20n nfin=1      $ logic inverter, minimum
Nrsn vtop vcrst vcp vss nmos_lvt l=20n nfin=16     $ reset gate NMOS: lvt, 16 fins, about 1 kOhm beside the ladder's 3.4k
Nrsp vtop rstb vcp vdd pmos_lvt l=20n nfin=16      $ reset gate PMOS: as Nrsn; off, 10-20 pA into vcp at ff 105 C
* --- wire load on every local net
Cw1 enb vss {cwire*cspread}
Cw2 vtop vss {cwire*cspread}
Cw3 vflr vss {cwire*cspread}
Cw4 lb vss {cwire*cspread}
Cw5 rx vss {cwire*cspread}
Cw6 vbnp vss {cwire*cspread}
Cw7 vbnn vss {cwire*cspread}
Cw8 x vss {cwire*cspread}
Cw9 z vss {cwire*cspread}
Cw10 og vss {cwire*cspread}
Cw11 ogz vss {cwire*cspread}
Cw12 od vss {cwire*cspread}
Cw13 ot vss {cwire*cspread}
Cw14 otx vss {cwire*cspread}
Cw15 rstb vss {cwire*cspread}
Cw16 b0b vss {cwire*cspread}
Cw17 b1b vss {cwire*cspread}
Cw18 b2b vss {cwire*cspread}
Cw19 upg vss {cwire*cspread}
Cw20 upgb vss {cwire*cspread}
Cw21 dng vss {cwire*cspread}
Cw22 dngb vss {cwire*cspread}
Cw23 ga1 vss {cwire*cspread}
Cw24 gb1 vss {cwire*cspread}
Cw25 gc1 vss {cwire*cspread}
Cw26 gd1 vss {cwire*cspread}
Cw27 ovu vss {cwire*cspread}
Cw28 ovub vss {cwire*cspread}
Cw29 ovd vss {cwire*cspread}
Cw30 ovdb vss {cwire*cspread}
Cw31 ge1 vss {cwire*cspread}
Cw32 gf1 vss {cwire*cspread}
Cw33 gg1 vss {cwire*cspread}
Cw34 gh1 vss {cwire*cspread}
Cw35 kla vss {cwire*cspread}
Cw36 klb vss {cwire*cspread}
Cw37 klc vss {cwire*cspread}
Cw38 klo vss {cwire*cspread}
Cw39 klt vss {cwire*cspread}
Cw40 ncllo vss {cwire*cspread}
Cw41 kha vss {cwire*cspread}
Cw42 khb vss {cwire*cspread}
Cw43 khc vss {cwire*cspread}
Cw44 kho vss {cwire*cspread}
Cw45 kht vss {cwire*cspread}
Cw46 nclhi vss {cwire*cspread}
Cw47 bni vss {cwire*cspread}
.ends cpbias
