# Preset release raced the end of phase 2

## Cause

P1V and P2V are P1E and P2E gated by NOT PRESET. PRESET falls on the GCLK rising edge that ends the last phase 2 of the preset, and the same edge makes the clock generator take P2E low. With the gate netlist of the sequencer driving the clock generator, PRESET fell only 0.18 ns after GCLK at tt and 0.12 ns at ff, 1.32 V and -20 C. The inverted early phase of phase 2 had risen just 0.040 ns and 0.029 ns earlier. A little more delay in CK, from wiring or a slower buffer, would have let P2V pulse high for a fraction of a nanosecond while the OTA inputs were still meant to be isolated.

## Fix

PRESET reaches the two gates through 25 kOhm of rppd and 60 fF of cap_cmim. The delayed signal now crosses half the supply 1.32 ns after the inverted early phase at tt, 1.08 ns at ff and -20 C, 1.60 ns at ss_hot and 1.52 ns at ss_cold. The delay stays well inside the least non-overlap (3.22 ns), so P1V still rises with P1E in the first phase after preset (within 0.04 ns at ss_cold and at ff and -20 C).

The timings above come from transient runs of the gate-level sequencer driving circuits/clkgen.spice on the schematic, made outside CI while the delay was sized. That deck is not kept in the project.
