# OTA phase margin with the preset load

## Failure

A sizing made for 1.2 pF on the output had 75 degrees of margin in unity gain at tt but only 48.7 degrees at ff_hot once the preset configuration was simulated.

## Cause

In preset the OTA is in unity gain through a switch from OUT to INN, and the integrating capacitor (CA, 1.6 pF for OTA1, CB, 1.4 pF for OTA2) hangs on INN with its other plate at VSG. The output therefore drives its own 1.0 to 1.2 pF plus the integrating capacitor, about 2.8 pF in all, and the second pole moves down by more than half. A series resistance in the preset switch adds a pole in the feedback path on top of that.

## Fix

The sizer places the second pole and checks the phase margin with 2.8 pF (cl_stability). It also checks the integrating load of 1.2 pF (cl_slew), where the nulling zero pushes the crossover out. A sizing whose crossover reached 109 MHz there lost 14 degrees to parasitic poles that the model leaves out, so the light-load crossover is held below 75 MHz.

The chosen OTA, simulated from circuits/ota.spice with the loop broken at INN:

| Configuration | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unity gain, 1.2 pF | 95.3 | 102.8 | 93.9 | 82.5 |
| preset, 2.8 pF on OUT | 77.1 | 85.4 | 76.6 | 65.3 |
| OTA1 integrating, 2 kOhm to 1.6 pF, 0.8 pF to ground, 1.0 pF on OUT | 85.5 | 93.3 | 85.8 | 76.7 |
| OTA2 integrating, 2 kOhm to 1.4 pF, 0.156 pF to ground, 1.2 pF on OUT | 91.2 | 99.6 | 90.4 | 79.6 |
| preset, 1 kOhm switch into 1.6 pF on INN, 1.2 pF on OUT | 67.5 | 75.0 | 69.0 | 57.3 |
| preset, 2 kOhm switch into 1.6 pF on INN, 1.2 pF on OUT | 60.4 | 67.7 | 63.0 | 51.1 |

Phase margins are in degrees. The preset switch between OUT and INN must stay at or below about 1 kOhm at ff_hot for 55 degrees. It may reach 2 kOhm at the slow corners, where switches are weakest and the margin is larger.

The table comes from AC runs of circuits/ota.spice on the schematic, made outside CI while the OTA was sized. That deck is not kept in the project. The stability bench, which includes the series gate and the real loads, reads 75.5 degrees for OTA1 and 67.7 degrees for OTA2 at ff_hot in the clean pass of `signoff run signoff/coobiq.toml --only faults` on 2026-12-25.
