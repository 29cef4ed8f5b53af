* loopcap: loop capacitor of Haktap behind its hold switch (the architecture, section 2; design review DR-9).
*
* Ports: vcp vcap hold_n vdd vss
*   vcp    : the control-voltage node that the pump charges and the bias reads (about 5 fF of its own).
*   vcap   : the loop capacitor, 160 fF x cspread. Only this block touches it.
*   hold_n : high (awake) connects vcap to vcp; low (standby) isolates vcap.
*
* Structure: a bootstrapped two-gate stack.
*
*   vcp --[TG1]-- mid --[TG2]-- vcap --||-- vss (160 fF x cspread)
*                  |
*               [TG3] (on in standby)
*                  |
*                  bo <-- unity follower of vcap (always on, about 1.3 uA: 0.9 uW at tt)
*
* Awake, TG1 and TG2 conduct and TG3 is open: vcp sees the capacitor through about 0.2 kohm.
* In standby TG1 and TG2 open and TG3 drives mid to the level of vcap, so TG2 (which with the
* follower's input gate is all that touches vcap) has almost no voltage across it whatever vcp does:
* its channel leaks only through the follower's offset, not through the distance between vcp and vcap.
* TG1 sees that distance and leaks into the follower, which can take it. TG1's leakage also pulls a
* floating vcp to the level of mid during standby, so vcp shares little charge at wake.
* Why not the middle node at the vcp level: the note "loopcap: why the stack's middle node follows vcap".
*
* Leakage left on vcap (ff, 105 C): the NMOS drain-body floor (GIDL) of TG2, about 4 pA a fin with
* vcap at the top of the range and whatever its flavour or length, and the PMOS subthreshold under the
* follower's offset, about 0.12 pA per mV and fin for rvt (0.8 for lvt, 5 for slvt). So TG2's NMOS is
* slvt (it carries the bottom of the range, where its reverse gate bias keeps it off) with as few fins
* as the on-resistance allows, and TG2's PMOS (which carries the top of the range) is rvt.
* TG1's leakage does not reach vcap, so TG1 is slvt throughout for the lowest on-resistance.
*
* Charge: on entering standby the opening gates leave their channel charge on vcap (a step of up to
* about 20 mV at ff with vcap at the top of the range); at wake the closing gates take the same charge
* back, because the follower has held mid at the level of vcap meanwhile. The net step of a standby
* cycle, which is what the loop sees at wake, stays near 1 mV (bench/hold.sp prints all three).
* Complementary dummies on mid were tried: they flatten each step over the range but do not shrink
* the net, so they are left out (the note "loopcap: large charge steps on entering standby and at wake").

.subckt loopcap vcp vcap hold_n vdd vss
* ---- control: hs = standby (high in standby), hw = awake (high when awake)
Nia hs hold_n vss vss nmos_rvt l=20n nfin=4     $ first inverter; 4 fins keep the hold_n pin light
Npa hs hold_n vdd vdd pmos_rvt l=20n nfin=4
Nib hw hs vss vss nmos_rvt l=20n nfin=12        $ drives the NMOS gates of TG1, TG2 (about 10 fF)
Npb hw hs vdd vdd pmos_rvt l=20n nfin=12        $ and TG3's PMOS: edges of some 20 ps
* hp, the complement of hw, drives the PMOS gates of TG1 and TG2 and TG3's NMOS, through a driver like hw's
Nic hsb hs vss vss nmos_rvt l=20n nfin=4
Npc hsb hs vdd vdd pmos_rvt l=20n nfin=4
Nid hp hsb vss vss nmos_rvt l=20n nfin=12       $ hp = standby, drives the PMOS gates (about 15 fF)
Npd hp hsb vdd vdd pmos_rvt l=20n nfin=12
* ---- TG1: vcp to mid. Leaks only into the follower, so slvt for the lowest resistance.
Nt1n vcp hw mid vss nmos_slvt l=20n nfin=120    $ carries the bottom of the range: 10.4 kohm a fin at ss -> 87 ohm
Nt1p vcp hp mid vdd pmos_slvt l=20n nfin=120    $ carries the top: 11.4 kohm a fin at ss -> 95 ohm
* ---- TG2: mid to vcap. The only devices on vcap; they see the follower's offset in standby.
Nt2n mid hw vcap vss nmos_slvt l=20n nfin=60    $ 60 fins: drain-body floor 60 x 4 pA = 0.24 nA at ff 105 C, top of range
Nt2p mid hp vcap vdd pmos_rvt l=20n nfin=160    $ rvt: 0.12 pA/mV a fin under the offset; 160 fins -> 110 ohm at the top
* ---- TG3: follower output to mid, on in standby only
Nt3n bo hp mid vss nmos_slvt l=20n nfin=4       $ carries only TG1's leakage (tens of nA): a few kohm is plenty
Nt3p bo hw mid vdd pmos_slvt l=20n nfin=4
* ---- unity follower of vcap: NMOS-input five-transistor amplifier, output bo fed back to its - input.
*      Its offset is what TG2 sees in standby: within about +-6 mV over the range, and within 2 mV at the
*      top, where TG2's PMOS is least reverse-biased and the offset costs leakage.
Rb  vdd nb {800k*rspread}                       $ reference: (vdd - Vgs)/R, about 0.5 uA
Nb  nb nb vss vss nmos_rvt l=200n nfin=2        $ reference diode, same length as the tail
Nt  tl nb vss vss nmos_rvt l=200n nfin=4        $ tail about 1 uA: output resistance ~ 1/gm ~ 50 kohm, so the
*                                                 tens of nA that TG1 leaks move bo by about 1 mV
Nin1 x vcap tl vss nmos_slvt l=200n nfin=4      $ + input on vcap: slvt for tail headroom at vcap = 0.29 V
Nin2 bo bo tl vss nmos_slvt l=200n nfin=4       $ - input on its own output (unity follower)
Nl1 x x vdd vdd pmos_slvt l=200n nfin=4         $ mirror load, diode side: slvt puts x near the middle of
Nl2 bo x vdd vdd pmos_slvt l=200n nfin=4        $ the range, so the two halves see alike drain voltages
* ---- the loop capacitor
Cl vcap vss {160f*cspread}
* ---- wire load on each local net
Cw1 hs vss {cwire*cspread}
Cw2 hw vss {cwire*cspread}
Cw3 hsb vss {cwire*cspread}
Cw4 hp vss {cwire*cspread}
Cw5 mid vss {cwire*cspread}
Cw6 bo vss {cwire*cspread}
Cw7 nb vss {cwire*cspread}
Cw8 tl vss {cwire*cspread}
Cw9 x vss {cwire*cspread}
.ends loopcap
