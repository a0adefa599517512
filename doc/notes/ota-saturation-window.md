# Saturation window between xm6 and xm4

## Failure

With every device asked for 60 mV of predicted saturation margin at 0.25, 0.30, 0.45 and 0.65 V output and every corner, `make size` found no starting point in 100000 draws, the most frequent rejection being xm6 at 0.25 V. A search for the sizing with the largest worst slack over every range (scipy's differential evolution on the smallest normalised slack, outside the project) stayed 2 to 13 mV short for every pair of mirror and xm6 lengths tried: mirror 2 um with xm6 1 um (4 mV short), 2 um with 0.5 um (12 mV), 4 um with 1 um (20 mV), and no sizing at all with a 1 um mirror, whose gate area and offset ranges fail first.

## Cause

xm6's gate is the first-stage output, which is xm4's drain. At ss_hot xm6 needs an overdrive low enough that its vdss stays 60 mV below the 0.24 V left across it at a 0.25 V output. At ff_hot with a 0.65 V output xm6 needs the least gate voltage of all (low threshold, and a high drain that raises its current), and that gate voltage must still exceed xm4's vdss by 60 mV. xm4's vdss cannot fall below about 0.15 V at the hot corners however low its overdrive, and a low mirror overdrive also pulls the mirror's gate voltage away from xm6's, which is the systematic offset. The three ranges meet at one point.

The model also errs in opposite directions on the two devices. Against the opcheck runs on the schematic, it reads xm6's margin 1 to 4 mV low and xm4's 5 to 13 mV high, the most at ff_hot. Part of it is the finger width, which the process sweep does not vary. In one operating-point run at ff_hot, a diode-connected NMOS 13 um wide on two fingers needed 5 mV less gate voltage than the sweep's 5 um single-finger device at the same current per square, so xm6's gate, which is xm4's drain, sits lower in the circuit than in the model.

## Fix

| Change | Effect |
|---|---|
| xm9 from 2 to 6 um and xm10 from 8 to 16 um, both still 0.13 um long | Drops of 3 mV instead of 8 and 6 mV at tt, so xm6 gains 3 to 4 mV, xm1 5 to 8 mV and xm4 the difference of the two drops, about 3 mV |
| Allowance for the model's error by device: 18 mV for xm4, 0 for xm6, 10 mV for the rest, over the check's 50 mV | xm4 is asked for 68 mV and xm6 for 50 mV predicted |
| Gain floor 55.5 dB instead of 56 dB, systematic offset range 0.65 mV instead of 0.5 mV | The gain of the sizing with the largest slack is 55.7 dB at ff_hot. The offset range still keeps OTA1's times 3.2 plus OTA2's times 1.2 at 2.9 mV against the 3 mV budget |
| Variable bounds narrowed around the window (cc 0.9 to 1.3 pF, i5 24 to 31 uA, i7 75 to 85 uA, vov3 0.13 to 0.155 V, vov1 0.12 to 0.125 V, vgs6_shift 5 to 25 mV, zero_ratio 0.75 to 1.1) | The wide bounds gave 7 of the 10 starting points in 100000 draws. The evolution settings are unchanged |

The mirror stays at 2 um and xm6 at 1 um. The sizer can still take them as variables through a [length_choices_um] table in coobiq/ota_targets.toml, which the chosen run does not use. The off width in the power-down supply paths is now 22 um per OTA, against about 20 um in the plan, which adds about 55 nA per OTA of leakage at ff_hot, scaled from the off currents in doc/notes/ota-powerdown-leakage.md. The powerdown bench has not been run on this sizing.

The simulated margins are in doc/notes/ota-output-swing-margin.md. Both rows hold with 1.6 to 2.8 mV to spare at the hot corners, so any further change to xm4, xm6, the switches or the bias must be checked with opcheck at ss_hot and ff_hot. A finger-width term in the process sweep would let the model see the threshold shift and could free a few millivolts; it has not been built.

## Finger width of xm6 at the larger currents

The resized OTA (doc/notes/ota-ranges.md) first drew xm6 as three fingers of 12.9 um, which the 15 um finger limit allowed. The sizer predicted xm4 at a 0.65 V output at ff_hot with exactly its 68 mV, but opcheck on the schematic read 43.3 mV there, so the model's error on xm4 grew from 13 to 25 mV (`signoff sim signoff/opcheck.toml opcheck --corner tt,ss_cold,ss_hot,ff_hot -j 1 --schematic`, 2026-12-26). With the same width on five fingers the check read 55.7 mV, and on six 59.8 mV, with xm6 at 0.25 V and ss_hot at 52.8 and 53.2 mV. The sizer therefore limits xm6's fingers to 7 um (finger_width_limit_um in coobiq/ota_targets.toml), close to the process sweep's device, and the chosen sizing draws it as seven fingers of 6.13 um. Its opcheck reads 59.2 mV (ota_saturation, ff_hot) and 53.5 mV (ota_swing_saturation, ss_hot).
