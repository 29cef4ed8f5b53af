# cpbias: vcp leaks into the idle rails in standby

**Seen:** pump bench, bias off, vcp held 30 mV below vc_floor: 1.2 nA drawn from vcp at tt and 9.2 nA
at ss (105 C) (`i_vcp_standby_na`). The clamps are not the cause: they are comparators now and hang
only gates on vcp.

**Cause:** with the bias off the rails float down to about 15 mV (ss, scratch deck), so the four
8-fin lvt pump switches, off, see some 0.25 V from vcp to the rails and leak. Removing the reset gate
changes nothing (9.2 nA against 10 nA).

**Open:** vcap is isolated by the hold switch, but vcp's drift in standby sets the charge it shares at
wake (R3-5); loopcap relies on its own first gate's leakage to hold vcp near vcap, and this leakage
pulls the other way. A fix would park both rails at vcp's level in standby (for example the replica
string's middle tied to vcp through a standby gate), so the switches see no voltage; the hold bench
with cpbias in standby should show the net wake step first.

**Seen again** on the real-drive pump bench (bias off, vcp 30 mV below vc_floor, loopcap awake):
0.94 / 33.2 / 0.083 nA at tt / ss / ff (`build/r4/pump_tt`, `pump_ss`, `pump_ff`, runs of commit 6aa5b7d
of branch real-drive), against 1.2 and 9.2 nA at tt and ss above. What grew the ss figure since
(the circuit has changed under it, the overlap replica among others) was not separated; still open, as
above.
