# servo: chopping the gates and the bridge, and the leak that chopping leaves

**Seen.** Under one draw a device the unchopped servo read an offset sigma of 0.68 / 1.00 / 0.56 ps at tt / ss
/ ff against 0.35 ps for the block (its 48 devices; the plan's section "Built as a block"). The bridge's
switches and the pulse gates' lane inputs led, and the actuator pair's offset counts as its offset voltage
times the leak per pump current G/I.

**The chopped form.** The servo takes the core's clk_logic (the line clock / 16) as a new port `ck`, after
rst_n: `p7 p8 p15 p0 done rst_n ck bn w1p w1n vdd vss`. A flop clocked on the fall of the dump signal ds (the
end of either pulse, a clean instant of the cycle) takes ck's level as the chop phase q, so each phase lasts
8 line cycles and both hold equal counts of A and B. In phase 0 gate x makes A (p7 and not p8) and gate y
makes B (p15 and not p0); in phase 1 they swap. Pass gates at the lanes choose each gate's start and end
input. Each lane drives two pass gates, one on and one off, so the four lanes stay equal loads. A pass gate is
static while a phase lasts, and its offset only moves an RC of a few ps, not a switching threshold. A
commutator of four PMOS switches between the bridge nodes u, v and Cs swaps at the same instant, so gate x and
its drivers and switches push tp up in one phase and tn up in the other. Their offsets reach Cs with both
signs and cancel over a chop period. The actuator is left out of the chop: its offset moves tap 0's duty at
once, and a chopped actuator would step the duty by K times its offset at every swap.

The swap happens while both gates are killed. An eight-inverter line on q and an AOI gate hold dn high from
q's change until the line's end agrees with it, and the lane muxes (at i4, i5) and the commutator (through
two NANDs, so its pairs break before they make) move inside that window. At ss 105 C, 2 GHz (the bench's swap
run, `swap_hi`) the kill runs from 79 to 128 ps after the pulse's end, the commutator's pairs change at 102
and 109 ps, no pulse rises above 3 mV inside it, and the next pulse starts 216 ps after the end: about 52 ps
of margin at 2.4 GHz. The flop's master and slave each have a weak 40 nm keeper, so the chop state is static
in standby and done low holds q low.

**Attempt 1: the chop on the first build's pump.** 117 devices (the old 48, less the dn inverter, and a
flop, delay line, AOI kill, 16 pass gates, a commutator and its two NANDs). At tt (`signoff sim
signoff/haktap.toml servo --corner tt`, 2026-12-22, out /tmp/chop/tt3): offset sigma 0.652 ps (one run a
seed, read along the nominal slope), each phase alone 1.358 and 0.730 ps; K 396.5 ps/V, I 18.52 uA, G 0.656
fF, residual 8.2 %, a_s 0.0288, range +29.8 / -31.1 ps, drift +0.0105 ps, power 66.7 uW. The gates' and
switches' terms cancelled (seed 6: -1.84 ps in phase 0 and +1.79 in phase 1), but seed 7 stayed at -1.69 ps.
Its actuator pair is about 27 mV apart, and G/I had risen from 28 to 35.5 ps/V: the commutator's drop moves
the bridge's top node with tp.

Two faults came before that run. The flop's first keeper on the master was driven by q: after each pulse it
pulled the master back before the slave took it, so the chop never left phase 0 (cause: a keeper fed from
the other latch; fix: the master's own inverse mb drives it). With the keepers the operating point failed
(the flop has two static states): the bench now writes an .ic of q, i1, m and mb for the phase it holds (a
.nodeset was not enough).

**Attempt 2: the seeds' offsets at their own zero.** The bench read a seed's offset from one run at the
nominal zero, along the nominal dQ/d(A - B). A seed whose actuator offset puts A - B 10 ps off is then read
through that slope, and a pump current a few % off moves the result by tenths of a ps (seed 7 at tt: -1.69
ps that way, -1.07 ps from a second run nearer its own zero). Each seed now runs again at the tp - tn where
the nominal slope puts its zero, and its offset is the A - B at zero charge between its two runs
(`zero_ab`); the old one-run figure is printed beside it as servo_offset_sigma_1pt_ps.

**Attempt 3: the leak per pump current.** The actuator's term is its offset times G/I, 14 mV sigma for the
pair, so 0.35 ps needs G/I near 20 ps/V or less. A sweep at tt on the bench's decks (band 2, 0.33309 V,
actuator off, tp - tn at +-30 mV and the skewed run, one phase; 2026-12-22) gave G/I in ps/V: the attempt-1
form 35.5; an ideal top source 9.0, so the top source's drain dominates; the commutator shorted 29.1; top
source 80 nm or 100 nm long 37.9 to 46.6; slvt or sram top switches 36.2 to 42.7 (top follows u, or the
current rises into a source with no room); bridge switches 40 nm 32.9; sink 40 nm 33.4; 8-fin commutator
32.0; a self-cascoded top source 32.4; a 6-fin top source 46.0. Halving the top source (4 fins to 2, about
12 uA at tt) gave 22.0, with 40 nm switches and an 8-fin commutator 18.4; 1 fin gave 26.2 (the common
mode falls to 0.34 V and the rest leave saturation). The source needs room at its drain more than length.

Chopping adds a leak of its own: at each swap u and v change sides and carry C (tp - tn) across Cs. The
bench measures it with two runs through one swap (servo_swap_leak_ff, 0.33-0.34 fF a swap) and adds it over
the 8 cycles of a phase to the static leak. The seeds' static runs leave it out, so their actuator term is
about 15-20 % low.

**Attempt 4: that pump, Cs 250 fF.** Top source 2 fins, bridge switches 40 nm, commutator 8 fins, 117
devices (`signoff sim signoff/haktap.toml servo --corner tt`, ss and ff, 2026-12-22, out /tmp/chop/*4). Offset
sigma 0.287 / 0.416 / 0.305 ps at tt / ss / ff (one run a seed: 0.701 / 0.713 / 0.842; each phase alone
0.781 and 0.292, 1.120 and 0.447, 0.626 and 0.238); K 291 / 335 / 278 ps/V; I 11.8 / 8.1 / 16.5 uA; G with the
swap 0.268 / 0.260 / 0.316 fF, G/I 22.7 / 32.2 / 19.1 ps/V; residual 7.2 / 8.8 / 6.5 %; a_s 0.0135 / 0.0092 /
0.0212; range +31.3 / -30.9, +31.5 / -30.8, +29.5 / -29.2 ps; drift +0.0040 / -0.0111 / +0.0034 ps; power 51.9 /
37.7 / 73.6 uW. ss's a_s fell under 0.01, and seed 7 (-1.15 ps at ss) set ss's sigma: G/I at ss is 32 ps/V.

**Attempt 5: Cs 200 fF (the committed form).** The same devices, Cs 250 to 200 fF so that a_s stays over
0.01 at ss (`signoff sim signoff/haktap.toml servo --corner ss`, then tt and ff, 2026-12-22, out
/tmp/chop/*5). Offset sigma 0.287 / 0.416 / 0.305 ps at tt / ss / ff (one run a seed 0.701 / 0.713 /
0.842); nominal offset -0.123 / -0.233 / +0.014 ps; K 291.2 / 335.0 / 277.7 ps/V; I 11.82 / 8.10 / 16.52 uA;
leak 0.268 / 0.260 / 0.316 fF (static 0.227 / 0.218 / 0.273, a swap 0.325 / 0.339 / 0.342), G/I 22.7 / 32.2 /
19.1 ps/V; residual 7.22 / 8.76 / 6.45 %; a_s 0.0168 / 0.0115 / 0.0263; range +31.34 / -30.93, +31.45 /
-30.81, +29.45 / -29.23 ps; drift over 10 us +0.0049 / -0.0141 / +0.0050 ps (ss at 105 C, against 0.05);
power 51.9 / 37.7 / 73.6 uW; 7.8-11.3 CPU-minutes a corner. tt and ff meet 0.35 ps; ss misses it. Its
sigma rests on seed 7 (-1.15 ps, an actuator pair about 27 mV apart); the other seven lie within +-0.53 ps.

**Attempt 6: the same sweep at ss.** On the committed form's ss decks (band 1, 0.32425 V, actuator off, one
phase, static, 2026-12-22): G/I 27.1 ps/V as committed; a 2-fin sink (common mode 0.33 V) 26.4; a 1-fin top
source 32.6, with the 2-fin sink 34.4. None reaches the 20 ps/V that 0.35 ps needs at ss, so no further form
was run through the bench.

**Open.** The actuator's offset times G/I is the floor of this servo. At ss it is about 14 mV x 32 ps/V, 0.45
ps, so the block misses 0.35 ps at ss whatever the chop does. Lower G/I needs a top source with room at its
drain at ss (a lower common mode with bottom switches that stay saturated, or a cascode with a bias of its
own), or a chop every 16 line cycles (a ck divider), which halves the swap's share (about 5 of the 32 ps/V
at ss). A chop leaves a triangle on tap 0's duty of 8 a_s times a phase's own offset, peak to peak (about
0.1-0.2 ps at the phase sigmas above), which the held bench does not see. The lane pass gates put a pass
gate's diffusion and a gate input behind it on p7, p8, p15 and p0, so the dummy load on the other twelve
lanes must be that load.

**Not taken into the core.** The chopped form, its bench and their tests stand at commit a676021 (branch
servo-chop); the core carries the unchopped servo (circuit/servo.sp, with its actuator's common mode given
back and the stronger reset, doc/inversion-servo.md). The chop more than doubles the servo's devices, every
point of the spacing bench's held search would need a run in each chop phase (twice that bench's cost, on a
CI run already over its CPU budget), the lane pass gates need a new pin-load match on all twenty outputs,
and it still misses 0.35 ps at ss. On the spacing row the servo's own residual is not what binds: with the
unchopped servo in the core the inversion steps' difference is left at about 1 ps sigma at ss, but their
sum, which the detector sets, and the ordinary steps (2.7 ps rms) set the worst (the spacing note's servo
section). The next lever for the block is G/I at ss (a top source with room at its drain), which the chop
does not need.
