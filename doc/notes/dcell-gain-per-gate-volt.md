# dcell: the delay's gain per gate volt, lever by lever

**Seen.** With the servo holding p7 to p8, the spacing row rests on the fourteen ordinary steps: 2.73 ps
rms, worst 6.60 ps (seed 1) in the clean-clone CI run named in the README, against the plan's ordinary
step sigma of 0.95 ps (architecture, section 7). A threshold offset is the device's gate moved by
10 mV, so a step's error is the sum over the devices on its edges of the delay's gain per gate volt
times 10 mV; a device's size is no lever (R5-1), its gain per gate volt is.

**The sweep before any change.** `make sens CORNER=ss` on main (50f42f7), in the ordinary-step issue's
session: band 1, lock 0.3215 V, Kdl 1448 ps/V, each device of cell xl3 and of p3's phase buffer
moved alone by 10 mV and taken to lock. Its own step, in ps:

| device | what it is | own step | next step |
|---|---|---|---|
| Nps | pull-up rail, 9 fins, 40 nm | -1.63 | +1.03 |
| Nns | pull-down rail, 9 fins, 60 nm | -0.55 | -0.92 |
| Npip, Nnin | inverters, side p | -0.60, -0.50 | |
| Nnip, Npin | inverters, side n | -0.45, -0.55 | |
| Nkn2, Nkn1, Nkp1, Nkp2 | keepers, 2 fins | -0.80, +0.51, +0.48, +0.16 | |
| Nn1, Np1 | buffer's first stage | -0.67, +0.33 | +0.69, -0.34 |
| Np4, Np2, Nn3, Nn2 | buffer's later stages | 0.11 to 0.23 | |
| band switches | off in band 1 or carrying no edge | under 0.01 | |

Summed as the bench sums them (one cell's moves at every offset along its chain and two buffers'),
an ordinary step's sigma is 3.00 ps. Taken out of that sum (build/sens runs read again by a short
script of the session, not committed): without the rails 1.93 ps, without the rails and keepers
1.47 ps, without the buffers 2.75 ps, without the rails, keepers and the buffer's first stage 0.99 ps.

**The levers, with numbers.**

- The rails' gm/I. At the lock the rails' gates sit at bp 0.316 V (|Vgs| 0.349 V) and bn 0.326 V.
  A DC sweep of each device in the kit at ss 105 C gives gm/I about 7.3 per volt for the 9-fin 40 nm
  PMOS and 10 per volt for the 9-fin 60 nm NMOS there: a 10 mV offset moves the rail's current 7 to
  10 %. Nps moves its step 1.63 ps, Nns 0.92 ps, in the ratio of their gm/I and of the edge each
  drives. The same current through a 20 nm rail of a third of the fins runs at |Vgs| 0.49 V and
  0.40 V, gm/I 3.5 and 5.7 per volt. The limit is headroom: at Vgs = 0.665 V a 1-fin 20 nm PMOS
  carries 22 uA at ss 105 C, so a rail at a high overdrive at lock has little current left for the
  top of its band, and the band's tuning folds there. Cutting the rails to a third of their gain
  gives 2.08 ps by the sum above.
- Ideal resistors and capacitors. A resistor in a rail's source divides its gm/I by 1 + gm R at a drop
  I R; at 20 nm the current is nearly linear in overdrive, so for the same headroom at the band's top
  a resistor buys what a smaller device buys, no more. The passives' spread runs high at ss, so a
  resistor-set current is lowest where the line is already slowest. A larger share of the delay in
  fixed capacitance changes nothing in a slew-limited cell (delay C V / 2 I, with I the rail's); only a
  part that no device sets would, and it could not tune.
- The tuning per band. The line bench of the CI run: each band tunes 1.57 to 2.31 times, adjacent bands
  overlap 39 to 64 %, band_low 140 ps at ss (29 % to spare against 198), band_high 336 ps at ff 105 C
  (2.4 %). The overlap of bands tuning t with a step s between them is (t - s) / (s (t - 1)), so 35 %
  needs t of at least 0.65 s / (1 - 0.35 s): 1.62 for band 0's step of 1.33 at ss, 1.25 for a step of
  1.15. The band steps run from 1.33 (band 0 to 1) down to 1.11 because the loads add linearly and
  band 1's load of 0.94 fF is more than half of band 2's; band 0's first step, not the band plan,
  is what asks for the wide tuning. Doubling the wire costs band_low 20 % at ss (167.6 ps in the
  wire-load run of 09a065e), so the nominal band_low at ss must stay under about 165 ps.
- Fewer or quieter devices. The inverters' and the buffer's first stage's offsets act as a threshold
  moved on a slow edge: 10 mV over a swing of 0.665 V, times twice the cell's delay, is 0.93 ps at
  most, and they read 0.45 to 0.69 ps. Only faster edges for the same delay lower them. The keepers
  (0.16 to 0.80 ps) shape the band's low-current end: they slow it at ff 105 C and hold band 7's swing
  at ss 0 C.

**What follows.** The rails carry two thirds of the variance and are the one lever inside the cell; the
inverters, keepers and the buffer's first stage leave about 1.5 ps sigma, whose worst over 112 steps is
near 4 to 4.5 ps, so the aim of 3.2 ps is out of reach of the rails alone. The attempts took the rails'
gm/I down while holding band coverage, overlap and the swing at every corner; each is recorded in
doc/notes/spacing-split-devices.md.

**What the attempts found.** A rail's gm/I at the lock can fall only as far as its current headroom at
the band's top allows, and the bands need that headroom at both ends of the corners at once: band_low
at ss with the wire doubled wants the most current at vc_top, band_high at ff 105 C the least at
vc_floor, and band 7 at ss 0 C enough at vc_floor to finish its edges at 1.6 GHz. So the ratio of
band_high at ff 105 C to band_low at ss 0 C with the wire doubled must be at least 328 / 198 = 1.66;
the attempt that came nearest (attempt 3, sweep 2.23 ps) reached 342.3 / 208.9 = 1.64, and the one at
the least overdrive (6 fins on 2 at 20 nm, which missed only band_high at ff 105 C, 321 ps) locked at its
band's floor with no gain at all (2.98 ps). The product cell stays; phase_spacing stays listed at 6.60 ps. What is left
for a later issue, each with its cost: even band steps (seven decoded unary loads, about 40 devices a
cell, budget-band-ratio), which would let each band tune 1.3 times instead of 1.6 and free the headroom;
a wider Vc window, which moves the ladder, the guards and vcmon; and, beyond the rails, faster edges for
the inverters and the phase buffers' first stage, whose 10 mV over the swing is what a slew-limited cell
at 0.7 V cannot shrink.
