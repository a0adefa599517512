# Timestep failure at node iref

One response run stopped with "Timestep too small; time = 4.05698e-06, timestep = 6.25e-21: trouble with node iref" in a development sign-off run of the resized OTA (`make signoff` on the working tree, 2026-12-26, mismatch sample 5 at tt). The instant lies 7 ns after a CLK rise, where P2V falls and phase 1 starts, and the run had settled normally up to it. The same failure at the same node was seen once before the resize, in a wakeup run at ss_hot with both enables moved to 1.05 us (doc/notes/simulation-cost.md, where that record cut was dropped).

That run drew the OTA before a third substrate tie row was added to the NMOS stack (doc/notes/ota-ranges.md has the sizing, layout/ota.py the row). With the final drawing the same five mismatch samples at tt ran through (`signoff sim signoff/coobiq.toml response --corner tt --samples 5 -j 5 --out /tmp/s5`, 2026-12-26), and ngspice repeats a run exactly on the same netlist, so the sign-off run does not meet it. The cause was not found. Node iref is the bias master's diode (xm8, one 6.42 um finger) behind the fixture's reference mirror with 0.2 pF of pin wiring, joined to the large VBP line through a short rppd link, so it is a fast node beside a slow one; a change of the extracted parasitics was enough to move the run off the failing step. No option of the simulator was changed for it.
