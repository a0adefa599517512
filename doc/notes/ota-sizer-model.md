# OTA sizer model against simulation

The sizer evaluates the square-law design equations with parameters that scripts/process_sweep.py extracts from the kit models. Each sizing it chose was simulated, and every disagreement that let a simulated budget slip was fixed in the model or in coobiq/ota_targets.toml, never in the netlist.

## Saturation from the kit

Saturation margins are |VDS| minus the PSP model's own vdss, which is what the operating-point check subtracts. The process sweep records vdss on the same overdrive by drain-voltage grid as gds/ID, and it also records the overdrive that carries each current per square (ID L / W) at |VDS| = 0.4 V. The sizer takes node voltages (the tail, xm3's and xm6's gates, VBP) and every vdss from these tables, and keeps the square law for gm and the AC figures, whose agreement is shown below. The earlier max(overdrive, 0.1 V) read 14 to 33 mV away from the kit's vdss at xm6. Over |VDS| of 0.15 to 0.8 V the kit's vdss moves by at most 0.3 mV for lengths of 0.5 um and up, 2 mV at 0.26 um and 15 mV at 0.13 um.

For each output level (0.25, 0.30, 0.45 and 0.65 V) the model moves xm7's current with its drain voltage against xm8's diode, and xm6's gate with the current that its own drain voltage gives, both by integrating gds/ID over the drain voltage. The first-stage output, and with it the margins of xm4 and xm2, follows.

tests/test_process.py compares vdss and the overdrive table with one-device operating-point runs of a 10 um, two-finger device at four corner and device pairs, within 3 and 4 mV.

## Failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| First sizing simulated at 59.8 dB and 25.6 MHz against 67.3 dB and 52 MHz predicted, and 46 dB at ff_hot | The pair and xm6 had been sized in weak inversion, where the square law overstates gm/ID by 30 % and VGS by up to 28 mV | Every overdrive is held at 0.10 V or more at every corner (overdrive_min and the variable bounds) |
| xm4 left saturation at ff_hot and the gain fell to 46 dB | The first-stage output rests at xm6's VGS, so xm4's margin is only the mirror's threshold, 0.08 V for 8 um devices at ff_hot | xm6's gate rests a chosen amount above xm3's (vgs6_shift), and the resulting systematic offset is a range |
| Phase margin 7 degrees below the model with a 2 um by 35 um input pair | The pair's transcapacitance (cds of -0.19 pF) and the 1 pF tail node couple into the first-stage output, which the model leaves out | The pair uses 1 um, where the model agreed within 2 degrees |
| Unity-gain frequency 20 MHz against 36 MHz predicted with an 8 um mirror | The mirror pole at 11 MHz halves the first stage above it | The mirror pole and its zero enter the magnitude and the phase, and the pole is held at 1.3 times the crossover or more |
| Phase margin of 53.9 degrees at ss_cold with 1.2 pF, predicted 67.7 | A low nulling zero pushed the light-load crossover to 109 MHz, among parasitic poles that the model omits | The crossover with 1.2 pF is held below 75 MHz (ugf_light_max) |
| 200 mismatch samples gave 1.53 mV for a sizing predicted at 1.36 mV | gm1 is overstated by about 10 % at 0.12 V overdrive, which understates the mirror's share | The predicted sigma is held to 1.25 mV |
| Systematic offset reached 0.96 mV at ss_hot | The area cost shrinks xm6 until the systematic-offset range binds | The range is 0.65 mV, because the output takes OTA1's offset times 3.2 and OTA2's times 1.2 against a 3 mV budget |
| xm6 at -1.5 mV at a 0.25 V output at ss_hot (doc/notes/ota-output-swing-margin.md) | Margins were judged at 0.45 V only, against a square-law saturation voltage | Kit vdss and overdrive tables, four output levels at every corner |
| xm4 at 48.5 mV at a 0.65 V output at ff_hot on the first sizing with the kit tables, predicted 63.7 mV | The model reads xm4 10 to 13 mV high (doc/notes/ota-saturation-window.md) | An allowance for the model error by device |

## Agreement on the chosen sizing

Saturation margins, sizer against `signoff sim signoff/opcheck.toml opcheck --corner CORNER` on the schematic.

| Corner | xm6 at 0.25 V | xm4 at 0.65 V | xm7 at 0.65 V | xm5 | xm1 at 0.45 V | xm2 at 0.25 V |
|---|---|---|---|---|---|---|
| tt | 88.8 / 89.9 mV | 182.0 / 170.8 mV | 365.2 / 367.3 mV | 276.3 / 277.4 mV | 261.8 / 258.1 mV | 238.9 / 250.0 mV |
| ss_cold | 109.0 / 110.7 mV | 266.4 / 256.3 mV | 263.7 / 265.7 mV | 109.1 / 112.7 mV | 285.7 / 285.0 mV | 258.1 / 268.8 mV |
| ss_hot | 50.0 / 51.6 mV | 154.1 / 143.0 mV | 211.5 / 213.9 mV | 117.5 / 120.1 mV | 224.8 / 222.0 mV | 199.5 / 211.2 mV |
| ff_hot | 52.2 / 52.8 mV | 68.1 / 55.5 mV | 455.9 / 458.8 mV | 461.3 / 460.4 mV | 211.2 / 204.0 mV | 192.8 / 204.9 mV |

DC gain at 0.45 V, sizer against the open-loop runs of doc/notes/ota-dc-gain.md: 58.5 / 56.6 dB at tt, 59.4 / 57.4 dB at ss_cold, 56.6 / 55.2 dB at ss_hot and 55.7 / 55.1 dB at ff_hot. The sizer reads 0.6 to 1.9 dB high on this sizing, against 0 to 0.8 dB on the previous one, so the 55.5 dB floor does not hold in simulation at the hot corners.

The open-loop crossover and phase margin were compared on the previous sizing only, where the sizer placed the crossover 15 to 25 % high and the phase margin 4 to 5 degrees low. On this sizing the stability bench (`signoff sim signoff/coobiq.toml stability --corner CORNER`) reads phase margins of 70.6 to 85.7 degrees in the worst configuration, against 65.6 to 82.6 degrees predicted.
