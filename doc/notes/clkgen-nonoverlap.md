# Non-overlap too short at the fast corner

## Cause

The first sizing of the return delay in the clock generator used 20 kOhm of rppd and 96 fF of cap_cmim. The non-overlap was 1.41 ns at tt and 1.13 ns at ff, 1.32 V and -20 C, against the 2 ns minimum. Two effects had been left out of the estimate. The start gate of the next phase switches when its return node falls below the NMOS threshold, not at half the supply, so the delay is closer to one time constant than to 0.7 of one. The complement output (P1B or P2B) also rises one driver delay after the main output falls, and it is the last phase-1 output to change, so that driver delay is lost from the non-overlap.

## Fix

The return delay is now 45 kOhm (rppd, 0.5 um by 86 um) and 120 fF (cap_cmim, 9 um by 9 um). With the loads of 150 fF on P1, P1B, P2 and P2B and 60 fF on P1E, P2E, P1V and P2V, the measured figures are as follows. The non-overlap is the same in both directions to within 0.01 ns, and the supply current is the average over 10 clock periods at 5 MHz with the loads.

| Corner | Non-overlap (ns) | Early lead (ns) | Supply current (uA) |
|---|---|---|---|
| tt, 1.20 V, 27 C | 3.99 | 2.07 | 8.5 |
| ss_cold, 1.08 V, -20 C | 5.45 | 2.95 | 7.7 |
| ss_hot, 1.08 V, 105 C | 5.01 | 2.83 | 7.8 |
| ff_hot, 1.32 V, 105 C | 3.32 | 1.52 | 9.9 |
| ff, 1.32 V, -20 C | 3.22 | 1.51 | 9.3 |

The spread from the shortest to the longest non-overlap is 1.7 to 1. A chain of four small inverters (0.3 um NMOS, 0.6 um PMOS) with 20 fF loads spreads 2.5 to 1 over the same corners (0.52 ns at ff and -20 C, 1.33 ns at ss), which is why the delay is an RC and not a chain of gates.

The figures above come from transient runs of circuits/clkgen.spice alone on the schematic, with the loads stated, made outside CI while the delay was sized. That deck is not kept in the project, and the supply, wakeup and long benches now exercise the clock generator inside the macro.
