* haktap_core: the assembly of the Haktap delay-locked loop
.include dcell.sp
.include div2.sp
.include div16.sp
.include phbuf.sp
.include pfd.sp
.include cpbias.sp
.include loopcap.sp
.include vcmon.sp
.include sampler.sp
.include servo.sp
.subckt haktap_core ckin b0 b1 b2 vcrst pfd_en awake
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ early late vc_lo vc_hi clamp_lo clamp_hi clk_logic vdd vss
* input divider; awake low holds it (standby)
xdiv2 ckin awake q qb vdd vss div2
* logic clock: div16 on a buffer of q; the identical buffer on qb keeps the line's input symmetric
xbq vss vdd q qbuf BUFx2_ASAP7_75t_R
xbqb vss vdd qb qbbuf BUFx2_ASAP7_75t_R
xdiv16 qbuf clk_logic vdd vss div16
Cqbb qbbuf vss {0.5e-15}
* the line: two wave-shaping cells, eight line cells, two trailing cells and the load stage
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd vss dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd vss dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd vss dcell
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd vss dcell
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd vss dcell
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd vss dcell
xl4 t3p t3n t4p t4n bp bn b0 b1 b2 vdd vss dcell
xl5 t4p t4n t5p t5n bp bn b0 b1 b2 vdd vss dcell
xl6 t5p t5n t6p t6n bp bn b0 b1 b2 vdd vss dcell
xl7 t6p t6n t7p t7n bp bn b0 b1 b2 vdd vss dcell
xt8 t7p t7n t8p t8n bp bn b0 b1 b2 vdd vss dcell
xt9 t8p t8n t9p t9n bp bn b0 b1 b2 vdd vss dcell
* DL: the load stage, a dcell, so T9 sees a dcell input like every tap (DR-7); its own outputs carry
* capacitors standing for a next cell and a phbuf (2.0 fF), since nothing reads them
xdl t9p t9n dlp dln bp bn b0 b1 b2 vdd vss dcell
Cdlp dlp vss {2.0e-15*cspread}
Cdln dln vss {2.0e-15*cspread}
* phase buffers: taps 0..7 to p0..p7, complements to p8..p15, taps 8 and 9 to the dummies
xpb0 t0p p0 vdd vss phbuf
xpb8 t0n p8 vdd vss phbuf
xpb1 t1p p1 vdd vss phbuf
xpb9 t1n p9 vdd vss phbuf
xpb2 t2p p2 vdd vss phbuf
xpb10 t2n p10 vdd vss phbuf
xpb3 t3p p3 vdd vss phbuf
xpb11 t3n p11 vdd vss phbuf
xpb4 t4p p4 vdd vss phbuf
xpb12 t4n p12 vdd vss phbuf
xpb5 t5p p5 vdd vss phbuf
xpb13 t5n p13 vdd vss phbuf
xpb6 t6p p6 vdd vss phbuf
xpb14 t6n p14 vdd vss phbuf
xpb7 t7p p7 vdd vss phbuf
xpb15 t7n p15 vdd vss phbuf
xpd8 t8p d8 vdd vss phbuf
xpd8b t8n d8b vdd vss phbuf
xpd9 t9p d9 vdd vss phbuf
xpd9b t9n d9b vdd vss phbuf
* the lanes: 40 fF on every phase output and dummy
Cph_p0 p0 vss {cphase}
Cph_p1 p1 vss {cphase}
Cph_p2 p2 vss {cphase}
Cph_p3 p3 vss {cphase}
Cph_p4 p4 vss {cphase}
Cph_p5 p5 vss {cphase}
Cph_p6 p6 vss {cphase}
Cph_p7 p7 vss {cphase}
Cph_p8 p8 vss {cphase}
Cph_p9 p9 vss {cphase}
Cph_p10 p10 vss {cphase}
Cph_p11 p11 vss {cphase}
Cph_p12 p12 vss {cphase}
Cph_p13 p13 vss {cphase}
Cph_p14 p14 vss {cphase}
Cph_p15 p15 vss {cphase}
Cph_d8 d8 vss {cphase}
Cph_d8b d8b vss {cphase}
Cph_d9 d9 vss {cphase}
Cph_d9b d9b vss {cphase}
* detector, samplers, pump and bias, loop capacitor, window monitor
xpfd p0 d8b pfd_en awake up upb dn dnb done vdd vss pfd
xse d9b p0 early vdd vss sampler
xsl d8 p1 late vdd vss sampler
xcp up upb dn dnb awake vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss cpbias
xlc vcp vcap awake vdd vss loopcap
xvm vcp th_lo th_hi cl_lo cl_hi clk_logic vc_lo vc_hi clamp_lo clamp_hi vdd vss vcmon
* inversion servo: p7 to p8 against p15 to p0, through WS1's outputs; runs on the detector's done,
* reset with the Vc reset
xsv p7 p8 p15 p0 done vcrst bn w1p w1n vdd vss servo
* equal pin loads: every phase output and dummy carries the pin load of p0, the heaviest (rising
* edges at tt: the detector's ref pin 0.36 fF and the early sampler's clock pin 0.82 fF, detector
* bench; the servo's p0 pin 0.25 fF, the same as its p8 pin, and its p7 and p15 pins 0.19 fF, a deck of
* the servo alone: 1.43 fF). Each other output gets a capacitor making up the difference to its own
* pins: p1 carries the late sampler's clock (0.82 fF), d8b the detector's fb (0.36 fF), d8 and d9b a
* sampler's data pin (0.37 fF each), p7, p8 and p15 the servo. These capacitors stand for device pins,
* not passives, so they do not take cspread.
Cpin_p1 p1 vss 0.61e-15
Cpin_d8b d8b vss 1.07e-15
Cpin_d8 d8 vss 1.06e-15
Cpin_d9b d9b vss 1.06e-15
Cpin_d9 d9 vss 1.43e-15
Cpin_p2 p2 vss 1.43e-15
Cpin_p3 p3 vss 1.43e-15
Cpin_p4 p4 vss 1.43e-15
Cpin_p5 p5 vss 1.43e-15
Cpin_p6 p6 vss 1.43e-15
Cpin_p7 p7 vss 1.24e-15
Cpin_p8 p8 vss 1.18e-15
Cpin_p9 p9 vss 1.43e-15
Cpin_p10 p10 vss 1.43e-15
Cpin_p11 p11 vss 1.43e-15
Cpin_p12 p12 vss 1.43e-15
Cpin_p13 p13 vss 1.43e-15
Cpin_p14 p14 vss 1.43e-15
Cpin_p15 p15 vss 1.24e-15
* wire load on every local net
Cw_q q vss {cwire*cspread}
Cw_qb qb vss {cwire*cspread}
Cw_qbuf qbuf vss {cwire*cspread}
Cw_qbbuf qbbuf vss {cwire*cspread}
Cw_w1p w1p vss {cwire*cspread}
Cw_w1n w1n vss {cwire*cspread}
Cw_w2p w2p vss {cwire*cspread}
Cw_w2n w2n vss {cwire*cspread}
Cw_t0p t0p vss {cwire*cspread}
Cw_t0n t0n vss {cwire*cspread}
Cw_t1p t1p vss {cwire*cspread}
Cw_t1n t1n vss {cwire*cspread}
Cw_t2p t2p vss {cwire*cspread}
Cw_t2n t2n vss {cwire*cspread}
Cw_t3p t3p vss {cwire*cspread}
Cw_t3n t3n vss {cwire*cspread}
Cw_t4p t4p vss {cwire*cspread}
Cw_t4n t4n vss {cwire*cspread}
Cw_t5p t5p vss {cwire*cspread}
Cw_t5n t5n vss {cwire*cspread}
Cw_t6p t6p vss {cwire*cspread}
Cw_t6n t6n vss {cwire*cspread}
Cw_t7p t7p vss {cwire*cspread}
Cw_t7n t7n vss {cwire*cspread}
Cw_t8p t8p vss {cwire*cspread}
Cw_t8n t8n vss {cwire*cspread}
Cw_t9p t9p vss {cwire*cspread}
Cw_t9n t9n vss {cwire*cspread}
Cw_dlp dlp vss {cwire*cspread}
Cw_dln dln vss {cwire*cspread}
Cw_up up vss {cwire*cspread}
Cw_upb upb vss {cwire*cspread}
Cw_dn dn vss {cwire*cspread}
Cw_dnb dnb vss {cwire*cspread}
Cw_done done vss {cwire*cspread}
Cw_vcp vcp vss {cwire*cspread}
Cw_vcap vcap vss {cwire*cspread}
Cw_bp bp vss {cwire*cspread}
Cw_bn bn vss {cwire*cspread}
Cw_thlo th_lo vss {cwire*cspread}
Cw_thhi th_hi vss {cwire*cspread}
Cw_cllo cl_lo vss {cwire*cspread}
Cw_clhi cl_hi vss {cwire*cspread}
Cw_d8 d8 vss {cwire*cspread}
Cw_d8b d8b vss {cwire*cspread}
Cw_d9 d9 vss {cwire*cspread}
Cw_d9b d9b vss {cwire*cspread}
* the core's side of its pins' nets: clock input, logic and lanes
Cw_ckin ckin vss {cwire*cspread}
Cw_b0 b0 vss {cwire*cspread}
Cw_b1 b1 vss {cwire*cspread}
Cw_b2 b2 vss {cwire*cspread}
Cw_vcrst vcrst vss {cwire*cspread}
Cw_pfd_en pfd_en vss {cwire*cspread}
Cw_awake awake vss {cwire*cspread}
Cw_p0 p0 vss {cwire*cspread}
Cw_p1 p1 vss {cwire*cspread}
Cw_p2 p2 vss {cwire*cspread}
Cw_p3 p3 vss {cwire*cspread}
Cw_p4 p4 vss {cwire*cspread}
Cw_p5 p5 vss {cwire*cspread}
Cw_p6 p6 vss {cwire*cspread}
Cw_p7 p7 vss {cwire*cspread}
Cw_p8 p8 vss {cwire*cspread}
Cw_p9 p9 vss {cwire*cspread}
Cw_p10 p10 vss {cwire*cspread}
Cw_p11 p11 vss {cwire*cspread}
Cw_p12 p12 vss {cwire*cspread}
Cw_p13 p13 vss {cwire*cspread}
Cw_p14 p14 vss {cwire*cspread}
Cw_p15 p15 vss {cwire*cspread}
Cw_early early vss {cwire*cspread}
Cw_late late vss {cwire*cspread}
Cw_vc_lo vc_lo vss {cwire*cspread}
Cw_vc_hi vc_hi vss {cwire*cspread}
Cw_clamp_lo clamp_lo vss {cwire*cspread}
Cw_clamp_hi clamp_hi vss {cwire*cspread}
Cw_clk_logic clk_logic vss {cwire*cspread}
.ends haktap_core
