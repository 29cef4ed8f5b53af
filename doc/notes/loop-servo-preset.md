# loop run: the servo's preset read before the line had settled

**Seen.** The first loop runs with the servo in the core started it from .ic with its detector's count
done, and the servo integrated the line's first edges: a 452 ps pulse a in the first cycle put A - B
10 ps off, and it was still 2.7 ps off at the end of the run at tt 4.8 GHz (DJ 1.6 ps, step_err 25.8 %;
`signoff sim signoff/haktap.toml loop --corner tt --at fin=4.8e9`, the servo issue's session). Held by
ideal switches through the detector's wait at a preset from two short held runs (the core at the lock
point, vcp held, the detector off, tp - tn held at 0 and at 10 mV, the charge read over the two cycles
after the wait), the first clean-clone CI run of the issue (commit f795c15) still saw the servo move
2.1-19.3 mV through the window: DJ 0.82 ps at ss 3.2 GHz (0.21 before the servo), 0.59 at ss 4.8 GHz,
and model_agreement 20.5 % at ss 3.2 GHz against 20, a row failed.

**Cause.** The line settles from .ic over about ten cycles, not three: a held run at ss 3.2 GHz read
the charge a cycle as -16.5, -12.0, -7.5 ... +5.5 aC over cycles 3 to 15, a 1/e time of about three
cycles (a scratch rerun of that CI run's deck). The preset took cycles 3 and 4, 10-30 aC off, and at
ss 3.2 GHz the servo's charge gain is only 1.5 aC a mV, so the zero moved by 10-20 mV.

**Fix.** One held run: tp - tn at 0 until ten cycles after the detector's wait, the charge read over the
two cycles before, then a step to 10 mV and a read over two cycles a cycle later; the zero on the line
through both. The core run holds the servo at that preset until the same instant, since a settled servo
in a running part never sees the bench's start from .ic. Reruns at ss 3.2 and 4.8 GHz and tt 3.2 GHz
(same command, the servo issue's session): the servo moved 0.55-0.93 mV through the window, DJ 0.18 /
0.18 / 0.08 ps, step_err 19.1 / 9.1 / 18.8 %.
