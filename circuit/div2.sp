* div2: static master-slave divide-by-2 (the architecture, section 2)
* ck 3.2-4.8 GHz in (single-ended); q/qb complementary at half rate out, into the first
* wave-shaping cell. en low holds the state through a feedback mux; en is retimed on ck
* by a flip-flop inside, since it comes from asynchronous logic.
* Both latches are differential C2MOS (clocked inverters with clocked keepers, so no
* ratioed fight). The q side and the qb side are mirror copies net for net, so the
* differential crossing is at 50% by construction (DR-5); the clock phases below switch
* the slave's P and N clocks together, so the single-ended q rise and fall match too and
* q/qb cross at mid-swing. Master transparent while ck low, slave while ck high: q and
* qb change after ck rises.
* Mismatch (DR-5): every device that sets the time of a q or qb edge (the clock phases,
* the slave's input stage, the outputs) is slvt, for overdrive, and split into parallel
* 1-fin devices, each with its own offset, so an edge averages several offsets. With
* 10 mV sigma per device, 24 fixed seeds, 4 GHz: sigma of the q-qb crossing duty 0.13 ps
* at tt, 0.21 ps at ss 105 C; of q's own duty 0.22 and 0.33 ps. The same design with 2-fin
* rvt devices gave 0.5-0.6 ps at tt (see the design note on div2 duty and mismatch).
.subckt div2 ck en q qb vdd vss

* --- clock phases -------------------------------------------------------------------
* Two inverters buffer the input, so the phases see an internal edge whatever the
* source's slope (20 to 35 ps edges moved the duty error 0.2 ps without them): 1 fin
* loads ck least, 2 then 4 fins taper up to the phase generators.
Ni0p ck0 ck vdd vdd pmos_rvt l=20n nfin=1
Ni0n ck0 ck vss vss nmos_rvt l=20n nfin=1
Ni1p ck1 ck0 vdd vdd pmos_rvt l=20n nfin=2
Ni1n ck1 ck0 vss vss nmos_rvt l=20n nfin=2
* ckx (ck inverted) feeds both phase generators, 13 fins of gate and diffusion: 4 fins
Nkp ckx ck1 vdd vdd pmos_rvt l=20n nfin=4
Nkn ckx ck1 vss vss nmos_rvt l=20n nfin=4
* c1 = ckx through an always-on transmission gate (P clocks of the slave), c2 = ckx
* inverted (N clocks of the slave). The gate's delay matches the inverter's, so the
* slave's P and N clocks turn on together: q rises and falls with the same delay. The
* 2 P + 3 N fins are the match (2+2 is 0.5-0.7 ps early, 3+2 or 3+3 0.2-0.5 ps late
* on c1); 1-fin devices in parallel for mismatch.
Nc1pa c1 vss ckx vdd pmos_slvt l=20n nfin=1
Nc1pb c1 vss ckx vdd pmos_slvt l=20n nfin=1
Nc1na c1 vdd ckx vss nmos_slvt l=20n nfin=1
Nc1nb c1 vdd ckx vss nmos_slvt l=20n nfin=1
Nc1nc c1 vdd ckx vss nmos_slvt l=20n nfin=1
* c2: 4 fins for its ~17 fins of clock gates, split for mismatch
Nc2pa c2 ckx vdd vdd pmos_slvt l=20n nfin=1
Nc2pb c2 ckx vdd vdd pmos_slvt l=20n nfin=1
Nc2pc c2 ckx vdd vdd pmos_slvt l=20n nfin=1
Nc2pd c2 ckx vdd vdd pmos_slvt l=20n nfin=1
Nc2na c2 ckx vss vss nmos_slvt l=20n nfin=1
Nc2nb c2 ckx vss vss nmos_slvt l=20n nfin=1
Nc2nc c2 ckx vss vss nmos_slvt l=20n nfin=1
Nc2nd c2 ckx vss vss nmos_slvt l=20n nfin=1
* trim: c1 carries 2 more fins of gate than c2 (Ne4pc, in the en flip-flop below),
* which delays it a few tenths of a ps and centres the duty error over corners and
* temperatures (-0.12 to +0.20 ps at 4.8 GHz)

* --- master latch (transparent while ck low: N clock c1, P clock c2) -----------------
* Its timing never reaches q (m/mb settle during the low phase, before the slave opens):
* 1 fin rvt, which still toggles past 10 GHz at ss.
* input clocked inverters: mb = not d, m = not db
Nm1pd am1 d vdd vdd pmos_rvt l=20n nfin=1
Nm1pc mb c2 am1 vdd pmos_rvt l=20n nfin=1
Nm1nc mb c1 bm1 vss nmos_rvt l=20n nfin=1
Nm1nd bm1 d vss vss nmos_rvt l=20n nfin=1
Nm2pd am2 db vdd vdd pmos_rvt l=20n nfin=1
Nm2pc m c2 am2 vdd pmos_rvt l=20n nfin=1
Nm2nc m c1 bm2 vss nmos_rvt l=20n nfin=1
Nm2nd bm2 db vss vss nmos_rvt l=20n nfin=1
* keepers (on while ck high): hold only, minimum size to load m/mb least
Nm3pd am3 m vdd vdd pmos_rvt l=20n nfin=1
Nm3pc mb c1 am3 vdd pmos_rvt l=20n nfin=1
Nm3nc mb c2 bm3 vss nmos_rvt l=20n nfin=1
Nm3nd bm3 m vss vss nmos_rvt l=20n nfin=1
Nm4pd am4 mb vdd vdd pmos_rvt l=20n nfin=1
Nm4pc m c1 am4 vdd pmos_rvt l=20n nfin=1
Nm4nc m c2 bm4 vss nmos_rvt l=20n nfin=1
Nm4nd bm4 mb vss vss nmos_rvt l=20n nfin=1

* --- slave latch (transparent while ck high: N clock c2, P clock c1) ------------------
* Its input clocked inverters set the time of every q and qb edge: 4 fins (for the
* 8 fins of output gates, the keeper and two mux gates on s and sb), each device four
* parallel 1-fin slvt devices: per-device sensitivity was the largest after the outputs'.
* sb = not m
Ns1pda as1 m vdd vdd pmos_slvt l=20n nfin=1
Ns1pdb as1 m vdd vdd pmos_slvt l=20n nfin=1
Ns1pdc as1 m vdd vdd pmos_slvt l=20n nfin=1
Ns1pdd as1 m vdd vdd pmos_slvt l=20n nfin=1
Ns1pca sb c1 as1 vdd pmos_slvt l=20n nfin=1
Ns1pcb sb c1 as1 vdd pmos_slvt l=20n nfin=1
Ns1pcc sb c1 as1 vdd pmos_slvt l=20n nfin=1
Ns1pcd sb c1 as1 vdd pmos_slvt l=20n nfin=1
Ns1nca sb c2 bs1 vss nmos_slvt l=20n nfin=1
Ns1ncb sb c2 bs1 vss nmos_slvt l=20n nfin=1
Ns1ncc sb c2 bs1 vss nmos_slvt l=20n nfin=1
Ns1ncd sb c2 bs1 vss nmos_slvt l=20n nfin=1
Ns1nda bs1 m vss vss nmos_slvt l=20n nfin=1
Ns1ndb bs1 m vss vss nmos_slvt l=20n nfin=1
Ns1ndc bs1 m vss vss nmos_slvt l=20n nfin=1
Ns1ndd bs1 m vss vss nmos_slvt l=20n nfin=1
* s = not mb, the mirror copy
Ns2pda as2 mb vdd vdd pmos_slvt l=20n nfin=1
Ns2pdb as2 mb vdd vdd pmos_slvt l=20n nfin=1
Ns2pdc as2 mb vdd vdd pmos_slvt l=20n nfin=1
Ns2pdd as2 mb vdd vdd pmos_slvt l=20n nfin=1
Ns2pca s c1 as2 vdd pmos_slvt l=20n nfin=1
Ns2pcb s c1 as2 vdd pmos_slvt l=20n nfin=1
Ns2pcc s c1 as2 vdd pmos_slvt l=20n nfin=1
Ns2pcd s c1 as2 vdd pmos_slvt l=20n nfin=1
Ns2nca s c2 bs2 vss nmos_slvt l=20n nfin=1
Ns2ncb s c2 bs2 vss nmos_slvt l=20n nfin=1
Ns2ncc s c2 bs2 vss nmos_slvt l=20n nfin=1
Ns2ncd s c2 bs2 vss nmos_slvt l=20n nfin=1
Ns2nda bs2 mb vss vss nmos_slvt l=20n nfin=1
Ns2ndb bs2 mb vss vss nmos_slvt l=20n nfin=1
Ns2ndc bs2 mb vss vss nmos_slvt l=20n nfin=1
Ns2ndd bs2 mb vss vss nmos_slvt l=20n nfin=1
* keepers (on while ck low): hold only, minimum size rvt (their offsets move an edge
* by under 0.01 ps)
Ns3pd as3 s vdd vdd pmos_rvt l=20n nfin=1
Ns3pc sb c2 as3 vdd pmos_rvt l=20n nfin=1
Ns3nc sb c1 bs3 vss nmos_rvt l=20n nfin=1
Ns3nd bs3 s vss vss nmos_rvt l=20n nfin=1
Ns4pd as4 sb vdd vdd pmos_rvt l=20n nfin=1
Ns4pc s c2 as4 vdd pmos_rvt l=20n nfin=1
Ns4nc s c1 bs4 vss nmos_rvt l=20n nfin=1
Ns4nd bs4 sb vss vss nmos_rvt l=20n nfin=1

* --- feedback mux: en_r high toggles (d = sb, db = s), low holds (d = s, db = sb) -----
* transmission gates of 1 fin: each charges only two master gates, within a half cycle;
* s and sb each see two of them, so the two sides stay loaded alike
Nx1n d er sb vss nmos_rvt l=20n nfin=1
Nx1p d erb sb vdd pmos_rvt l=20n nfin=1
Nx2n d erb s vss nmos_rvt l=20n nfin=1
Nx2p d er s vdd pmos_rvt l=20n nfin=1
Nx3n db er s vss nmos_rvt l=20n nfin=1
Nx3p db erb s vdd pmos_rvt l=20n nfin=1
Nx4n db erb sb vss nmos_rvt l=20n nfin=1
Nx4p db er sb vdd pmos_rvt l=20n nfin=1

* --- outputs: q = not sb, qb = not s, identical ---------------------------------------
* 4 fins each way into 1.5 fF + a BUFx2 input + wire: a fast edge, and four 1-fin slvt
* devices in parallel, since these were the most sensitive devices of all (0.17-0.20 ps
* per 10 mV each as 2-fin rvt)
Nqpa q sb vdd vdd pmos_slvt l=20n nfin=1
Nqpb q sb vdd vdd pmos_slvt l=20n nfin=1
Nqpc q sb vdd vdd pmos_slvt l=20n nfin=1
Nqpd q sb vdd vdd pmos_slvt l=20n nfin=1
Nqna q sb vss vss nmos_slvt l=20n nfin=1
Nqnb q sb vss vss nmos_slvt l=20n nfin=1
Nqnc q sb vss vss nmos_slvt l=20n nfin=1
Nqnd q sb vss vss nmos_slvt l=20n nfin=1
Nbpa qb s vdd vdd pmos_slvt l=20n nfin=1
Nbpb qb s vdd vdd pmos_slvt l=20n nfin=1
Nbpc qb s vdd vdd pmos_slvt l=20n nfin=1
Nbpd qb s vdd vdd pmos_slvt l=20n nfin=1
Nbna qb s vss vss nmos_slvt l=20n nfin=1
Nbnb qb s vss vss nmos_slvt l=20n nfin=1
Nbnc qb s vss vss nmos_slvt l=20n nfin=1
Nbnd qb s vss vss nmos_slvt l=20n nfin=1

* --- en retiming flip-flop (rising ck): en_r changes just after ck rises, while the
* master is closed, so the mux settles over the following low phase ---------------------
* minimum size rvt: it drives four mux gates and changes only on sleep and wake
* master: ea = not en (transparent while ck low), kept by eab while ck high
Ne1pd ae1 en vdd vdd pmos_rvt l=20n nfin=1
Ne1pc ea c2 ae1 vdd pmos_rvt l=20n nfin=1
Ne1nc ea c1 be1 vss nmos_rvt l=20n nfin=1
Ne1nd be1 en vss vss nmos_rvt l=20n nfin=1
Ne2p eab ea vdd vdd pmos_rvt l=20n nfin=1
Ne2n eab ea vss vss nmos_rvt l=20n nfin=1
Ne3pd ae3 eab vdd vdd pmos_rvt l=20n nfin=1
Ne3pc ea c1 ae3 vdd pmos_rvt l=20n nfin=1
Ne3nc ea c2 be3 vss nmos_rvt l=20n nfin=1
Ne3nd be3 eab vss vss nmos_rvt l=20n nfin=1
* slave: er = not ea = en (transparent while ck high), kept by erb while ck low
Ne4pd ae4 ea vdd vdd pmos_rvt l=20n nfin=1
* 3 fins: the 2 extra fins are the c1 trim (clock phases above); they only speed en_r
Ne4pc er c1 ae4 vdd pmos_rvt l=20n nfin=3
Ne4nc er c2 be4 vss nmos_rvt l=20n nfin=1
Ne4nd be4 ea vss vss nmos_rvt l=20n nfin=1
Ne5p erb er vdd vdd pmos_rvt l=20n nfin=1
Ne5n erb er vss vss nmos_rvt l=20n nfin=1
Ne6pd ae6 erb vdd vdd pmos_rvt l=20n nfin=1
Ne6pc er c2 ae6 vdd pmos_rvt l=20n nfin=1
Ne6nc er c1 be6 vss nmos_rvt l=20n nfin=1
Ne6nd be6 erb vss vss nmos_rvt l=20n nfin=1

* --- wire load on every local net ---------------------------------------------------
Cck0 ck0 vss {cwire*cspread}
Cck1 ck1 vss {cwire*cspread}
Cckx ckx vss {cwire*cspread}
Cc1 c1 vss {cwire*cspread}
Cc2 c2 vss {cwire*cspread}
Cm m vss {cwire*cspread}
Cmb mb vss {cwire*cspread}
Cs s vss {cwire*cspread}
Csb sb vss {cwire*cspread}
Cd d vss {cwire*cspread}
Cdb db vss {cwire*cspread}
Cer er vss {cwire*cspread}
Cerb erb vss {cwire*cspread}
Cea ea vss {cwire*cspread}
Ceab eab vss {cwire*cspread}
Cam1 am1 vss {cwire*cspread}
Cbm1 bm1 vss {cwire*cspread}
Cam2 am2 vss {cwire*cspread}
Cbm2 bm2 vss {cwire*cspread}
Cam3 am3 vss {cwire*cspread}
Cbm3 bm3 vss {cwire*cspread}
Cam4 am4 vss {cwire*cspread}
Cbm4 bm4 vss {cwire*cspread}
Cas1 as1 vss {cwire*cspread}
Cbs1 bs1 vss {cwire*cspread}
Cas2 as2 vss {cwire*cspread}
Cbs2 bs2 vss {cwire*cspread}
Cas3 as3 vss {cwire*cspread}
Cbs3 bs3 vss {cwire*cspread}
Cas4 as4 vss {cwire*cspread}
Cbs4 bs4 vss {cwire*cspread}
Cae1 ae1 vss {cwire*cspread}
Cbe1 be1 vss {cwire*cspread}
Cae3 ae3 vss {cwire*cspread}
Cbe3 be3 vss {cwire*cspread}
Cae4 ae4 vss {cwire*cspread}
Cbe4 be4 vss {cwire*cspread}
Cae6 ae6 vss {cwire*cspread}
Cbe6 be6 vss {cwire*cspread}
.ends div2
