# loop run: "timestep too small" in div2 at ff 0 C

**Seen:** the core run at ff, 3.2 GHz stopped 0.17 ns in ("trouble with node xcore.xdiv2.ck0"); with
the input clock held back 300 ps it stopped 3.6 clock periods later at the same node. Gear integration,
a larger gmin and a looser reltol stalled at the same place.

**Cause:** a numerical stall on the lightly loaded input inverter of div2 when the whole core starts
from `.ic` at the fast, cold corner: nodes with only a fraction of a femtofarad switch in a few ps.

**Fix:** the core deck drives ckin from a 300 Ohm source (the lanes' clock comes from a driver, not an
ideal source) and sets `cshunt=1e-17` (10 aF on every node, a fifteenth of one net's specified wire
load); cshunt alone moved the stall to 3 ns, and a 1 ps maximum step also passed but triples the run
time at 3.2 GHz. Driver and cshunt together still stalled at 6.1 ns (now at ckin itself); the core run
therefore takes its maximum step as T/200 but at most 1.6 ps, which ran clean at ff, 3.2 GHz, where
T/200 = 3.1 ps had not.

**Since (2026-12-21).** With the core held at its preset through the detector's wait, KLU and the
preset's detector from its own transient, steps of T/200 = 3.125 ps at 3.2 GHz still stalled at ff
0 C, 10 ns in ("trouble with node ckin"). Steps of 2.5 ps ran to the end at tt, ss and ff (3.2 GHz,
52-53 cycles, about 24 % less CPU than 2 ps). Against the 2 ps runs of the clean-clone CI run of
2026-12-21 the figures moved by: static phase error -0.094 to +0.095 ps at ff, -0.013 to +0.014 ps at
tt, +0.010 to -0.001 ps at ss; deterministic jitter 0.103 to 0.094, 0.078 to 0.090, 0.255 to 0.240 ps;
worst spacing error 0.586 to 0.525, 0.542 to 0.530, 0.438 to 0.434 ps (the same measures on the saved
waveforms). So the step leaves about 0.2 ps of uncertainty on the static phase error at ff. The core
run then took T/200 on a 0.5 ps grid, at most 2.5 ps, and in the next clean-clone CI run (2026-12-21,
preset 10 ps off lock) the ff, 3.2 GHz core stalled with it at 10.5 ns ("trouble with node ckin"),
while tt and ss ran. So 2.5 ps is not safe at ff either; the core run is back at 2 ps and T/200, which
has run at every corner in every CI run since the driver and cshunt.
