# Noise stretch row

The input-referred noise from 0 to 500 kHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model (coobiq/model.py) carries the kT/C charge of every switched capacitor, taken twice a period, and the OTA's .noise density through the filter's z-domain state equations, and divides the output noise by the DC gain. The OTA density is first shaped by the closed-loop gain of each integrator's transfer phase (and of the output OTA's hold phase) and folded into the first Nyquist band from 400 images of the 5 MHz clock. The row noise_stretch asks for at most 200 uVrms at tt, ss_cold, ss_hot and ff_hot.

## Failure

The extracted OTA read 234 uVrms at tt (kT/C 98 uVrms, OTA 212 uVrms) in `signoff sim signoff/coobiq.toml model --corner tt`; that run was not repeated here. On the schematic OTA the row is missed at every corner run.

| Corner | Total | kT/C | OTA | First integrator's OTA | Second integrator's OTA | Output OTA in hold |
|---|---|---|---|---|---|---|
| tt | 237.8 | 98.2 | 216.6 | 170.1 | 73.8 | 111.9 |
| ss_hot | 257.9 | 105.2 | 235.5 | 187.2 | 80.5 | 118.2 |
| ff_hot | 254.0 | 116.1 | 226.0 | 178.6 | 76.7 | 115.2 |

Figures in uVrms from `signoff sim signoff/coobiq.toml model --corner C --schematic --out build/h4-a0-model-C` on the unchanged circuits/ota.spice. The three OTA pieces were computed outside signoff from each run's OTA results, with the model's noise terms taken one at a time, and add in power. The first integrator's OTA noise reaches the input through (C1+C3+C4)/C1 = 3.2. At tt the OTA's input-referred density is 20 nV/rtHz white from 1 to 10 MHz, 255 nV/rtHz at 1 kHz, 83 at 10 kHz and 32 at 100 kHz, and rises above 30 MHz to 87 nV/rtHz at 1 GHz.

## Cause

Two parts of the OTA's noise dominate, and neither is the white noise inside the loop bandwidth.

The first is wideband noise held by the loop far above its unity-gain frequency. Above the compensation zero the open-loop gain of the Miller OTA levels off at about gm1 (Rz - 1/gm6) instead of falling. With 4.6 kOhm the gain at 100 MHz is still 0.50 at tt, where a single pole would give 0.29. The closed-loop gain that shapes the input noise therefore stays high up to the output pole, so the first stage's channel noise, the induced gate noise and Rz's own thermal noise are held up to hundreds of MHz and fold into the band. At tt the part of the OTA's density above 100 MHz alone gives 125 uVrms. Because the plateau does not depend on Cc, a larger Miller capacitor alone does little, while a smaller Rz works at once.

The second is flicker noise of the input pair and the mirror, 127 uVrms at tt. The flicker corner of the OTA is near 160 kHz. Nearly two thirds of this flicker power lies in the lowest bin of the model's integration, which takes the density at 10 Hz, the first point of the .noise sweep, over the first 125 Hz. If that bin took the density at 125 Hz instead, the baseline would read 216.8 uVrms at tt and 231.0 uVrms at ff_hot. The model was not changed, and every figure in this note uses it as it stands.

| Device at tt | Flicker | Channel thermal | Induced gate | Total |
|---|---|---|---|---|
| Input pair xm1, xm2 | 105.1 | 92.0 | 48.5 | 148.0 |
| Mirror xm3, xm4 | 71.7 | 65.4 | 32.8 | 102.4 |
| Nulling resistor xrz | | 79.8 | | 79.8 |
| Second-stage source xm7 | 4.0 | 57.0 | 15.3 | 59.2 |
| Second-stage driver xm6 | 4.1 | 45.4 | 17.5 | 48.8 |
| Bias master xm8 (bias cell) | 3.5 | 30.0 | 15.3 | 33.8 |
| Tail xm5 | 3.3 | 26.7 | 15.9 | 31.2 |

Contributions in uVrms to the OTA noise of the filter estimate, from the per-device output densities of the model's own OTA deck, rerun outside signoff with `noise v(out) vac dec 20 10 1g 1` and each density put through the model's noise function. The rows add in power to the 216.6 uVrms of the signoff run.

The same deck and noise function, run on variants at tt before any recorded attempt, show how the two parts respond.

| Variant at tt | OTA | Total |
|---|---|---|
| As drawn (Cc 1.11 pF, Rz 4.6 kOhm) | 216.6 | 237.8 |
| Cc 2.0 pF | 209.3 | 231.2 |
| Rz 2.3 kOhm | 191.5 | 215.2 |
| Cc 2.0 pF, Rz 1.16 kOhm | 171.9 | 198.0 |
| Input pair twice as wide | 199.9 | 222.7 |
| Cc 2.0 pF, Rz 1.16 kOhm, input pair twice as wide | 146.1 | 176.0 |

More tail current was weighed and not tried. It raises gm1 and the GBW together, so the folded white noise hardly moves, and the flicker of the pair and the mirror does not depend on it. A longer mirror (4 um at twice the width) cut its flicker but moved the mirror pole down and cost 8 degrees of phase margin at tt, and xm4's saturation margin at ff_hot leaves no room for a higher mirror overdrive.

## Attempts

Each attempt changed circuits/ota.spice only, with the bias cell, the switches, xm3 to xm7 and the layout unchanged.

| Attempt | Change |
|---|---|
| A1 | Rz 4.6 to 1.16 kOhm (rppd 0.5 by 2 um), Cc 1.11 to 2.0 pF (cap_cmim 36.5 um square) |
| A2 | Rz 1.16 kOhm, Cc 2.5 pF (40.8 um square), input pair 26.48 to 79.44 um wide on 12 fingers each, length 1 um |
| A3 | Rz 1.41 kOhm (0.5 by 2.5 um), Cc 2.0 pF, input pair 79.44 um wide on 12 fingers each |

A1 lowers Rz to bring the gain plateau down and raises Cc to buy back the phase. A2 adds three times the pair's gate area for flicker, which dominates after A1, and raises Cc further for the phase that the wider pair's larger gm1 gives up. A3 tries the smaller 2.0 pF capacitor of A1 with the wide pair and a slightly higher Rz for phase.

| Figure | Corner | As drawn | A1 | A2 | A3 |
|---|---|---|---|---|---|
| Noise, uVrms | tt | 237.8 | 198.0 | 164.6 | 168.9 |
| | ss_cold | | | 149.3 | |
| | ss_hot | 257.9 | 222.5 | 184.0 | 188.2 |
| | ff_hot | 254.0 | 224.3 | 189.7 | 194.2 |
| OTA noise, uVrms | ss_hot | 235.5 | 196.2 | 151.2 | 156.1 |
| | ff_hot | 226.0 | 192.0 | 150.1 | 155.7 |
| kT/C, uVrms | ff_hot | 116.1 | 116.0 | 116.0 | 116.1 |
| Phase margin OTA1, OTA2, deg | tt | 83.3, 78.3 | 69.7, 67.5 | 67.2, 64.7 | 66.0, 62.8 |
| | ss_hot | 81.2, 76.6 | 67.0, 64.9 | 64.8, 62.4 | 64.4, 61.2 |
| | ff_hot | 76.4, 70.6 | 67.9, 65.0 | 64.7, 61.6 | 62.8, 58.9 |
| Loop unity-gain frequency OTA1, MHz | ss_hot | 14.8 | 7.7 | 8.3 | 10.3 |
| ota_saturation, ota_swing_saturation, mV | ss_hot | 102.4, 51.6 | 102.4, 51.6 | 102.3, 51.3 | 102.3, 51.3 |
| | ff_hot | 63.6, 52.8 | 63.6, 52.8 | 63.4, 52.7 | 63.4, 52.7 |
| Model gain at 100 kHz, dB | tt | -3.005 | -3.017 | -3.000 | -2.992 |
| | ss_hot | -3.015 | -3.082 | -3.060 | -3.017 |
| | ff_hot | -3.016 | -3.032 | -3.017 | -3.003 |
| Model settling, us | every corner run | 10.7 | 10.7 to 10.9 | 10.7 | 10.7 |
| OTA slew rate, V/us | ss_hot | 7.5 | 4.8 | 5.0 | 6.2 |

The model agreement at 50 kHz stayed within 0.0015 dB in every run. The commands were, for N = 1, 2, 3:

    signoff sim signoff/coobiq.toml model --corner C --schematic --out build/h4-aN-model-C      (C = tt, ss_hot, ff_hot; ss_cold for A2)
    signoff sim signoff/coobiq.toml stability --corner tt,ss_hot,ff_hot -j 1 --schematic --out build/h4-aN-stability
    signoff sim signoff/opcheck.toml opcheck --corner ss_hot,ff_hot -j 1 --schematic --out build/h4-aN-opcheck

The figures for the drawn OTA come from the same commands with N = 0 on the unchanged file. For A2, `signoff sim signoff/opcheck.toml opcheck --corner tt,ss_cold -j 1 --schematic --out build/h4-a2-opcheck-extra` gave 140.6 and 89.7 mV at tt and 161.1 and 110.4 mV at ss_cold. The wider pair needs less gate voltage, so the tail sits lower and xm5 gains headroom at ss_cold (112.6 mV before).

A1 meets the row at tt only. Its OTA noise at the hot corners is still about 190 uVrms, and at tt about half of its power lies below 10 kHz. Its open-loop gain at 100 MHz is 0.10 at tt. A2 meets the row at every corner with 10 uVrms to spare at ff_hot. A3 meets it with 6 uVrms to spare at ff_hot and 3.9 degrees of phase margin above the row at ff_hot.

The slew rate that the model reads at ff_hot is 1.9 V/us for A2 and 2.5 V/us for A3, against 8.8 V/us as drawn. It is an artefact of the model's slew deck, not a slower OTA. That deck holds the inverting input by 1 GOhm, so the input's leakage at 105 C moves the starting output below VREF (to 0.232 V for A2), while the rise is timed at fixed levels of VREF + 0.07 V and VREF + 0.28 V. For A2 the upper level is the final value itself. In the waveform the output of A2 rises at 9.4 V/us between 60 and 70 ns, as fast as A1's 10.1 V/us.

## Best attempt

A2 brings the estimate to 164.6, 149.3, 184.0 and 189.7 uVrms at tt, ss_cold, ss_hot and ff_hot on the schematic OTA, with every phase margin above 61 degrees and the saturation rows within 0.3 mV of their present figures. After A2 the OTA noise at ff_hot is still led by the pair's flicker (64.8 uVrms), the bias master xm8 (53.3), xm7 (53.0), the mirror (55 uVrms of flicker) and Rz (42.7), with kT/C at 116 uVrms. Its costs are the loop bandwidth (8.3 MHz at ss_hot against 14.8, about 4.8 time constants in the 91 ns transfer phase), the slew rate (5.0 V/us at ss_hot against 7.5), a 0.045 dB lower model gain at 100 kHz at ss_hot, about 930 um² more capacitor per OTA and a pair with three times the gate area and about 260 fF of input capacitance instead of 100 fF.

## Trial of A2 on the drawn OTA

A2 was then drawn with the same layout script (SIZES table with 12 fingers a pair device, a 2 um zero resistor and a 40.8 um capacitor). The cell passed DRC and LVS at 83.67 by 70.40 um (5890 um2, 162 fF of wiring), and `signoff run signoff/ota.toml` passed with 62.3, 61.6, 60.2 and 58.9 degrees of phase margin in the preset loops at tt, ss_cold, ss_hot and ff_hot. With both OTAs extracted, `signoff sim signoff/coobiq.toml model --corner ss_hot` read 173.1 uVrms, wakeup at ss_hot read 0.213 % and 0.538 mV at READY, and stability read 62.7 and 59.5 degrees at ff_hot. `make crossings JOBS=4` held every row at the eight crossings, with the noise at 142 to 183 uVrms, the second OTA's phase margin down to 56.1 degrees (ss_hot_bcs) and the model within 0.0015 dB of the transistors. These runs used the model after the two changes below.

Two faults of the model that this work found were mended before the trial. The slew deck now times the output between 20 and 80 % of its own swing, so leakage at 105 C no longer moves the levels. The noise integration now runs on a logarithmic grid from 10 Hz with the OTA's flicker noise held flat below 10 Hz, where its .noise run starts, instead of giving the first 125 Hz the density at 10 Hz. Both lower the figures of this note's tables, which were made before the changes.

## Why A2 is not adopted

A2 lies outside the sizer's own ranges. Its loop crosses over at 8 to 17 MHz against the sizer's ugf_min of 20 to 30 MHz, and it slews at about 5 V/us against slew_min of 20 V/us. The sizer has no noise range, and pytest holds circuits/ota.spice to the sizer's chosen sizing, which A2 changes in the pair width and fingers, the zero resistor and the Miller capacitor. Adopting it therefore means re-deriving ugf_min and slew_min from the filter's settling (the model shows 4.8 time constants in the transfer phase at ss_hot to be enough for 0.06 dB at 100 kHz), adding a noise range to the sizer, and sizing again, which moves the other devices as well. The saturation rows leave 1.2 to 2.8 mV at the hot corners, so every device that moves needs opcheck again. That is left for the next change of the OTA.

## Conclusion

The noise row stays missed with the sized OTA. In the clean-clone sign-off run of 2026-12-25, after the two model changes, it reads 217.6, 211.0, 234.7 and 234.3 uVrms at tt, ss_cold, ss_hot and ff_hot (kT/C 98.2, 86.1, 105.2 and 116.1, OTA 194.2, 192.6, 209.8 and 203.6), and 207 to 236 uVrms at the eight crossings (`make crossings JOBS=4`). Three recorded attempts exist, and A2 meets it at every corner and crossing with the OTA drawn and extracted, so the row is not out of reach. It needs the sizer rework above.

## The resized OTA

The sizer now holds the OTA to a noise range set by the model's own noise terms (doc/notes/ota-ranges.md, doc/notes/ota-noise-estimate.md), together with bandwidth and slew ranges derived from the filter and the ADC's load, so the cut came from the zero, the pair's area and the current rather than from bandwidth. Both OTAs take the sizing it chose: Rz 1.69 kOhm (4.6 before), Cc 2.31 pF (1.11), the pair 54.84 um wide at 1 um (26.48), the tail 50 uA (25) and the second stage 110 uA (80). The gain plateau above the zero, gm1 (Rz - 1/gm6), is 0.44 at tt against 0.77 before.

| Corner | Noise, uVrms | kT/C | OTA | Before the resize |
|---|---|---|---|---|
| tt | 166.2 | 98.2 | 134.0 | 217.6 |
| ss_cold | 155.0 | 86.1 | 128.9 | 211.0 |
| ss_hot | 181.2 | 105.2 | 147.6 | 234.7 |
| ff_hot | 186.4 | 116.0 | 145.9 | 234.3 |

The figures come from the clean-clone CI run at 94e47c5 (2026-12-26), both OTAs drawn and extracted. The row is met at every corner, with 13.6 uVrms to spare at ff_hot. The earlier sizing with the same noise range and a smaller phase margin range (A1 in doc/notes/adc-load.md) read 150.3 to 187.2 uVrms at the four corners and 151.5 to 189.6 uVrms at the eight crossings (`make crossings JOBS=2`, 2026-12-26, doc/corners.rst), the highest in slow devices at 105 C with best-case capacitors.

