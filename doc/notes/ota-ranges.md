# OTA bandwidth, slew and noise ranges

The sizer (coobiq/sizer.py) rejects every trial that leaves a range. The bandwidth and slew ranges are derived by coobiq/ota_ranges.py from the filter's own settling and from the ADC's sampling load, and the noise range from the filter model's noise terms. Both OTAs take one sizing, because both jobs ask for the same cell. The first integrator's OTA carries most of the input-referred noise and sets most of the ADC's held shift through n1, and the output OTA drives the ADC and carries the noise read in hold. Each range below is derived for each OTA and the sizing takes the stricter one.

## Settling of the filter

The gain rows allow -3.4 to -2.6 dB at 100 kHz, and the plan gives finite gain and settling 0.1 dB of that. Incomplete settling is held to a tenth of that share, 0.01 dB. The model (coobiq/model.py) with an OTA of finite GBW and infinite gain moves the 100 kHz gain by 0.01 dB when the shortest transfer holds 6.0 time constants of the first integrator, whose feedback factor (0.787) is the lower of the two (the second integrator's is 0.895).

| Corner | Virtual-ground phase, ns | OTA unity-gain frequency for 6.0 time constants, MHz |
|---|---|---|
| tt | 94.02 | 12.9 |
| ss_cold | 91.28 | 13.3 |
| ss_hot | 92.12 | 13.2 |
| ff_hot | 95.36 | 12.7 |

The phase widths are the model bench's transfer_ns (`signoff sim signoff/coobiq.toml model --corner C --samples 0`, 2026-12-26, before the resize). The largest charge step of a transfer is the 200 mV step's first, which moves V1 by about 40 mV. Slewed within a quarter of the phase it needs 1.75 V/us, so the filter alone sets no slew range of note.

## The ADC's load on the output OTA

A 1 pF capacitor reset to 0 V joins VOUT at 0.65 V, the top of the range, 20 ns after the CLK fall. Charge sharing with the 1.7 pF on VOUT (the pin's 1 pF, C3 and the output's own capacitance) dips VOUT by 0.241 V. The output OTA slews it back and then settles to 48.8 uV within the 78.5 ns track, which gives

t_slew + tau ln(SR tau / 48.8 uV) = 78.5 ns, with t_slew = 0.241 V / SR.

| SR, V/us | t_slew, ns | tau, ns | Unity-gain frequency in hold (beta 0.990), MHz |
|---|---|---|---|
| 10 | 24.1 | 7.4 | 21.6 |
| 20 | 12.0 | 8.19 | 19.6 |
| 40 | 6.0 | 8.2 | 19.5 |

Above 20 V/us a faster slew buys no bandwidth, because the linear part then takes nearly the whole track. slew_min is 20 V/us, so the second stage must carry at least 20 V/us times the ADC's load and Cc, 97 uA with the sized 2.13 pF, and the tail 20 V/us times Cc.

## The kick at n1

In phase 2 C3 joins VOUT to n1, so the dip kicks the first integrator's virtual ground by 0.241 V times C3 over everything on n1, 24.9 mV. n1 follows the output's recovery back, while the first integrator pulls it in. With the output's time constant tau2 and the first integrator's tau1, what is left at n1 after a time t is

kick (tau2 exp(-t/tau1) - tau1 exp(-t/tau2)) / (tau2 - tau1),

and for tau1 = tau2 = tau it is kick (t/tau - 1) exp(-t/tau). P2V falls 84.4 ns after the track starts at the earliest corner (ff_hot, 4.4 ns after the CLK rise in the ADC bench). What is left at n1 then is charge that CA never receives, and the output carries it times (C1+C3+C4)/C3, so the residual may be at most 48.8 uV times C3/(C1+C3+C4) = 15.25 uV. With tau2 at 8.19 ns this asks for tau1 of at most 9.46 ns, a unity-gain frequency of 21.4 MHz at the first integrator's feedback factor. Two equal 9.2 ns constants give 21 uV at n1 and 68 uV on the output, which matches the hand estimate of the plan's review (Y1).

## Resulting ranges

| Range | Filter settling | Output OTA and the ADC | First OTA and n1 | Sizer |
|---|---|---|---|---|
| ugf_min at every corner | 12.7 to 13.3 MHz | 19.6 MHz | 21.4 MHz | 21.4 MHz |
| slew_min | 1.75 V/us | 20 V/us | | 20 V/us |
| second-stage current | | 20 V/us (2.7 pF + Cc) | | at tt |

The sizer's unity-gain frequency is its own square-law figure with the preset load in unity feedback. Against the model bench's open-loop GBW it reads within 10 % (the drawn OTA before the resize: 25.7 MHz sized, 23.9 MHz simulated at ff_hot).

A 40 ns track, 58.5 ns after the CLK fall, halves the time for both recoveries. The same equations then ask for tau2 of 3.80 ns and tau1 of 5.68 ns, 42.3 MHz for the output OTA and 35.6 MHz for the first OTA. The sizer finds no sizing for it within its bounds, nor with the tail's bound at 150 uA, the second stage's at 320 uA and the Miller capacitor down to 1 pF (`python3 -m coobiq.sizer --set adc.track_ns=40`, with a targets copy of wider bounds for the second). Scaled from the kept sizing it would take about twice the current, some 320 uA an OTA and 660 uA for the macro, above the 600 uA supply row (doc/notes/adc-load.md).

## Wiring on the virtual grounds

The derivations read the loop from circuits/biquad.spice and take the feedback factors from the model, so the capacitance on each integrator's virtual ground enters beta_transfer and beta_hold. While the arrays were schematics the biquad carried an estimated 15 fF on n1 and on n2, and the kept sizing was derived with it (beta_hold 0.990). The drawn bank took those estimates out of the biquad, because its extraction now carries the wiring, so the derivations would have read no wiring at all and the sizer chose a smaller cell (pair 52.52 um against 54.84 um, the clean-clone run at 70dfed6, whose sizer test failed). The wiring is therefore a stated input of the derivations, `virtual_ground_wiring_f` in coobiq/ota_targets.toml, kept at the 15 fF with which the cell was sized.

The extraction of the drawn bank puts 345 fF on n1 and 264 fF on n2 (`signoff extract signoff/capbank.toml capbank`, tt). With those figures beta_hold falls to 0.844 and the first integrator's transfer factor to 0.694, and ugf_min rises from 21.4 to 23.6 MHz (the ADC's tau2 and the n1 cascade both bind near it, 23.0 and 23.6 MHz). The kept sizing reads 21.4 MHz in the sizer's own loop model at ss_hot, so it does not meet the range derived with the drawn bank's wiring, although every transistor-level row that it serves holds with the bank extracted (the clean-clone run and the crossings). The ADC rows, which set that range, are missed already. With those ranges the sizer (seed 1, its 400,000 starting draws, run outside pytest with the loop's wiring replaced by the extracted figures) finds only 7 of the 10 starting points that it needs, the trials being rejected mostly for systematic offset, phase margin and xm6's saturation at 0.25 V, so a resize against the extracted wiring needs wider bounds or more draws as well as a redrawn OTA. It is left to the next revision of the OTA.

## Noise range

The row asks for 200 uVrms from 0 to 500 kHz, input-referred, at tt, ss_cold, ss_hot and ff_hot. kT/C is left as it is (98.3, 86.2, 105.3 and 116.2 uVrms). The sizer's estimate (coobiq/ota_noise.py, doc/notes/ota-noise-estimate.md) reads 0.96 of the model bench's OTA noise, so it is divided by 0.96 first, and the design is held to 190 uVrms in total, which leaves 10 uVrms for the drawn cell's wiring and the estimate's spread. The OTA power left at each corner is split 0.6 to the first integrator's OTA and 0.4 to the output OTA (its transfer and its hold), which is the ratio of the two parts for one cell (102.3 against 45.1 and 70.7 uVrms at tt on the first trial sizing).

| Corner | kT/C | OTA allowed in all | First OTA at most | Output OTA at most |
|---|---|---|---|---|
| tt | 98.3 | 162.6 | 125.9 | 102.8 |
| ss_cold | 86.2 | 169.3 | 131.2 | 107.1 |
| ss_hot | 105.3 | 158.1 | 122.5 | 100.0 |
| ff_hot | 116.2 | 150.4 | 116.5 | 95.1 |

The noise is checked last, after every cheaper range, and at ff_hot and ss_hot first, where a trial fails it. One estimate costs about 10 ms a corner.

## Phase margin range

The first sizing from these ranges kept the earlier phase margin range of 55 to 60 degrees in the sizer's loop model, and its second OTA read 54.95 degrees in the filter at the crossing ss_hot_bcs, drawn and extracted (doc/corners.rst). The range is now 62 degrees at every corner, which the sizer meets at the same currents with a larger Miller capacitor (2.31 against 2.13 pF) and zero resistor (1.69 against 1.26 kOhm), and the drawn OTA then reads 63.4 degrees at ff_hot and 60.5 at ss_hot_bcs. Fewer random draws meet every range at once, so the starting population takes up to 400,000 draws (about 170,000 evaluations in all, against 24,000 before).

| Corner | UGF, sized | Phase margin, sized | Noise, sized (estimate / 0.96) | Noise, CI run |
|---|---|---|---|---|
| tt | 28.4 MHz | 76.8 deg | 168.3 uVrms | 166.2 uVrms |
| ss_cold | 31.1 MHz | 85.5 deg | 158.1 uVrms | 155.0 uVrms |
| ss_hot | 21.4 MHz | 75.1 deg | 182.9 uVrms | 181.2 uVrms |
| ff_hot | 25.5 MHz | 65.1 deg | 187.3 uVrms | 186.4 uVrms |

The sized figures come from `make size` (`python3 -m coobiq.sizer --seed 1`), the noise of the CI run from the model bench with both OTAs drawn and extracted (the clean-clone CI run at 94e47c5, 2026-12-26). ss_hot's bandwidth sits on its 21.4 MHz range and ff_hot's output OTA on its noise budget, which is where the evolution's smallest gate area lies.
