# Model bench: the cells' load on the bias was the old cell's

**Seen.** After the shared-rail cell went in (the clean-clone CI run of commit c405898), the model
bench's bias-pole deck, the loop run's preset deck, the rails deck and the pump bench still loaded bp
and bn with one device each of 156 fins at 20 nm: thirteen cells of the old cell, two sides of 6-fin
starve devices. The new cell puts three legs of 3 fins on each rail, at 40 nm on bp and 60 nm on bn:
117 fins at two and three times the length, 1.5 and 2.25 times the gate area of the stand-in. The
same stand-in had been left at an older cell once before (the note on the fastest band at ss with the
wire doubled).

**Cause.** The stand-in was written by hand into four decks, apart from the cell it stands for.

**Fix.** The model and loop benches and the rails deck now build the load from the netlist's own cell
(`bias_load` in bench/deck.py: every dcell device whose gate is bn or bp, summed by model and length,
times the thirteen cells), so a change of the cell changes it; tests/test_rails.py checks it on both
topologies and that a cell without such a device fails. The pump bench, a plain deck, carries the new
cell's figures by hand. With it the bias pole is 0.149 ns at tt, 0.216 at ss and 0.116 at ff against
0.132, 0.200 and 0.097 (loop bench, tt 3.2 and 4.8 GHz, ss 3.2 GHz, ff 4.8 GHz, run one at a time in the
phase-spacing issue's session), within the 0.25 ns budget. model_agreement moved little (16.9 to 16.2 %
at tt 3.2 GHz, 16.2 to 17.8 % at tt 4.8 GHz, 15.2 to 15.8 % at ss 3.2 GHz, 10.4 to 10.5 % at ff 4.8 GHz;
22.4 to 26.4 % at ff 4.8 GHz with the wire doubled), so the stale load was not what moved the model
away from the transistors on the new cell; that cause is still open (wireload-model_agreement).
