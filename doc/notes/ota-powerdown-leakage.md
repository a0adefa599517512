# OTA power-down leakage through xm6's gate

## Failure

With the second-stage power-down switch xm10 between OUT and xm6's drain, one OTA drew 172 nA in power-down at ff_hot (1.32 V, 105 C), against a budget of well under 200 nA. Only 49 nA of it crossed the two switches.

## Cause

In power-down xm9 opens the mirror's sources, so the tail current from xm5 has nowhere to go and the first-stage output n2 rises to VDD. With xm6's source on VSS the full supply sits across xm6's gate oxide, and at 105 C the thin oxide tunnels about 5 nA per um2. The 22 um2 gate of that sizing leaked 112 nA, fed from VDD through xm5 and xm2.

n2 cannot be pulled low in power-down, because a pull-down would carry the tail current. VBP must stay at its operating point, so xm5 cannot be turned off either.

## Fix

xm10 now sits under xm6's source. In power-down xm6's source and channel float up with its gate, the gate-to-channel voltage collapses, and the tunnelling stops. xm10 is a short-channel device, the only off device in that supply path, and its drop degenerates xm6 slightly. It was 8 um wide with a 6 mV drop at 75 uA when this fix was made. The sizer includes the drop and the degeneration through the switch on-resistance in the process file.

| Quantity (ff_hot, power-down, inputs at 0.30 V) | xm10 at the drain | xm10 at the source |
|---|---|---|
| VDD current per OTA, IREF excluded | 172 nA | 57 nA |
| xm9 off current | 8 nA | 8 nA |
| xm10 off current | 41 nA | 39 nA |

Long channels leak far more in this process, and a 10 um wide, 1 um long NMOS leaks 413 nA off at ff_hot against 53 nA for 8 um at 0.13 um. Both switches therefore use the minimum length.

The currents above come from operating-point runs of one OTA and its bias on the schematic at ff_hot, made outside CI while the switches were placed. That deck is not kept in the project. The powerdown bench of the whole macro reads 0.73 uA at ff_hot in the clean pass of `signoff run signoff/coobiq.toml --only faults` on 2026-12-25.

The resize for the output-range saturation rows widened xm9 to 6 um and xm10 to 16 um, which raises the off width in the two supply paths to 22 um per OTA. `signoff sim signoff/coobiq.toml powerdown --corner ff_hot` then read 0.90 uA on the schematic (0.63 uA with the clock stopped), against the 2 uA row.
