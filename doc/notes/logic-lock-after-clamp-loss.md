# logic: locked toggled every cycle after a loss by clamp

**Seen.** In the logic bench, a loop locked at 4.0 GHz in band 2 at tt whose line was then stepped so
that Vc rested on vc_floor (or vc_top) with the phase error about 10 ps, inside the window: lost rose
after LOSS_N cycles as it should, but locked rose again one logic cycle later and then fell and rose on
alternate cycles for as long as the clamp flag was held, high on 197 of 395 cycles with clamp_lo held and
191 of 394 with clamp_hi held (cases loss_clamp_held_lo and loss_clamp_held_hi on commit e338ab1). The
older case loss_clamp checked lost, Vc and the error, never locked after the loss.

**Cause.** In TRACK the clamp rule cleared locked but restarted nothing, and the clamp count stayed full
while the flag was held. With locked low and the in-window run still full, the lock rule set locked
again on the next cycle, and the clamp rule cleared it on the one after.

**Fix.** A cycle in the window with a clamp flag held ends the in-window run (haktap_ctrl), so locked
can't be set while the flag is held and returns after LOCK_N in-window cycles with no flag held once it
is released: 17 and 18 logic cycles after the flag fell in the two cases, with LOCK_N 16. Every other
case of the logic bench printed the same output as before the fix, loss_clamp's locked flag aside.
