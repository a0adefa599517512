# OTA sizer model against simulation

The sizer evaluates the square-law design equations with parameters that scripts/process_sweep.py extracts from the kit models. Each sizing it chose was simulated at the four corners, and every disagreement that let a simulated budget slip was fixed in the model or in coobiq/ota_targets.toml, never in the netlist.

## Failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| First sizing simulated at 59.8 dB and 25.6 MHz against 67.3 dB and 52 MHz predicted, and 46 dB at ff_hot | The pair and xm6 had been sized in weak inversion, where the square law overstates gm/ID by 30 % and VGS by up to 28 mV | Every overdrive is held at 0.10 V or more at every corner and at 0.12 V or more at typical (overdrive_min and the variable bounds) |
| xm4 left saturation at ff_hot and the gain fell to 46 dB | The first-stage output rests at xm6's VGS, so xm4's margin is only the mirror's threshold, 0.08 V for 8 um devices at ff_hot | xm6's gate rests a chosen 0 to 40 mV above xm3's (vgs6_shift), and the resulting systematic offset is a range |
| Phase margin 7 degrees below the model with a 2 um by 35 um input pair | The pair's transcapacitance (cds of -0.19 pF) and the 1 pF tail node couple into the first-stage output, which the model leaves out | The pair uses 1 um, where the model agreed within 2 degrees |
| Unity-gain frequency 20 MHz against 36 MHz predicted with an 8 um mirror | The mirror pole at 11 MHz halves the first stage above it | The mirror pole and its zero enter the magnitude and the phase, and the pole is held at 1.3 times the crossover or more |
| Phase margin of 53.9 degrees at ss_cold with 1.2 pF, predicted 67.7 | A low nulling zero pushed the light-load crossover to 109 MHz, among parasitic poles that the model omits | The crossover with 1.2 pF is held below 75 MHz (ugf_light_max) |
| 200 mismatch samples gave 1.53 mV for a sizing predicted at 1.36 mV | gm1 is overstated by about 10 % at 0.12 V overdrive, which understates the mirror's share | The predicted sigma is held to 1.25 mV |
| Systematic offset reached 0.96 mV at ss_hot | The area cost shrinks xm6 until the systematic-offset range binds | The range is 0.5 mV, because the output takes OTA1's offset times 3.2 and OTA2's times 1.2 against a 3 mV budget |

## Agreement on the chosen sizing

Sizer figures against the simulated circuits/ota.spice. UGF is the open-loop crossover with the stated load. The phase margin is the lower of unity gain with 1.2 pF and preset with 2.8 pF.

| Corner | Gain, sizer / simulated | UGF 2.8 pF, sizer / simulated | UGF 1.2 pF, sizer / simulated | Phase margin, sizer / simulated |
|---|---|---|---|---|
| tt | 58.2 / 57.6 dB | 31.0 / 26.3 MHz | 41.8 / 33.4 MHz | 73.3 / 77.1 |
| ss_cold | 59.0 / 58.2 dB | 37.6 / 30.8 MHz | 56.1 / 44.0 MHz | 81.0 / 85.4 |
| ss_hot | 56.4 / 55.9 dB | 22.9 / 18.9 MHz | 29.9 / 23.3 MHz | 72.2 / 76.6 |
| ff_hot | 56.0 / 56.0 dB | 25.4 / 21.7 MHz | 32.3 / 26.7 MHz | 60.6 / 65.3 |

The sizer still places the crossover 15 to 25 % high and the phase margin 4 to 5 degrees low. The crossover budget of the plan, 20 MHz at ss_hot and about 30 MHz at tt with the real load of about 1.2 pF, is met in simulation with 23.3 and 33.4 MHz.
