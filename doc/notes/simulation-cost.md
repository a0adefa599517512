# Simulation cost

The whole sign-off run must stay within 80 CPU-minutes, with no single simulation above 10 CPU-minutes, so that a two-core machine still finishes CI in 120 minutes once the fully differential configuration adds its own runs. The reference is the run at 25fdfc0, whose clean-clone .ci/run took 198.5 CPU-minutes.

## Tolerances

These were fixed before the first change. A figure may move by at most this much against the reference run at tt and at ss_hot.

| Figures | Tolerance |
|---|---|
| gains (gain_100k_db, gain_500k_db, gain_db, source_gain_db, the model's gains and gain_error_50k_db) | 0.005 dB |
| offsets and errors in mV (offset_mv, v1_start_mv, v2_start_mv, preset_start_mv, ota_error_mv, start_difference_mv) | 0.1 mV |
| times in ns (wake_ns, window_length_ns, window_end_ns, window_start_ns) | 1 ns |
| settle_us | one clock period, 0.2 us |
| rejection figures | 0.5 dB |
| thd_dbc below -80 dBc | 1 dB |
| bias_error_pct | 0.01 % |
| input_resistance_kohm | 1 % |
| mismatch statistics of the offset (3 sigma, sigma) | 0.1 mV |

Where a change of method, rather than of record length or step control, moves a figure, the new method is also applied to the reference run's own record. The movement then splits into a part from the record, which is held to the tolerance above, and a part from the method, which is stated with its cause.

## Where the time goes

A macro with both OTAs extracted holds about 220 kit transistors (48 a drawn OTA, dummies included), and ngspice spends 92 % of a run loading their models. The response bench at tt takes 46,444 time points for 25 us, 271 accepted a clock period, and 205 of those fall in the 20 ns after each clock edge, where the clock generator, the switches and the charge transfers move (steps of 0.05 to 0.1 ns). Between the edges the step is already at its 5 ns maximum.

## Step control

Each setting was tried on the response deck at tt over 8 us, against the same deck as it stands, comparing VOUT where P2E falls from 1 to 8 us. None was adopted, because none saves much time without moving the samples by tens of microvolts, against a 0.005 dB gain tolerance that is 58 uV on the 100 kHz tone and an offset tolerance of 100 uV.

| Setting | CPU against the reference | VOUT samples, largest and mean change |
|---|---|---|
| method gear | +19 % | 34 uV, -23 uV |
| reltol 2e-3 | -15 % | 65 uV, -21 uV |
| chgtol 1e-13 | -45 % | 609 uV, +297 uV |
| chgtol 5e-14 | -30 % | 312 uV, -165 uV |
| chgtol 2e-14 | -9 % | 50 uV, -10 uV |
| abstol 1e-10, abstol 1e-11, vntol 1e-5, itl4 30, trtol 1 or 20 (no effect, see below), xmu 0.3, bypass | within 2 % | up to 83 uV (xmu) |
| maximum step 20 ns | -0.3 % | 4 uV |
| clock source edges of 3 ns in place of 1 ns | -1 % | |

The trtol rows above changed nothing, because ngspice lowers trtol to 1 for the whole circuit whenever it holds an XSPICE device (the log's "Reducing trtol to 1 for xspice 'A' devices"), and every filter bench holds the sequencer's d_cosim instance and its bridges. Only the control variable xtrtol, set in the start-up file (`[spice] init` in the configuration), overrides it. It was tried on 2026-12-26 on the response deck at tt (10.85 us, the deck of ebb0d9d rerun by hand with its start-up file extended), against the same deck at trtol 1, which took 90,690 Newton iterations.

| xtrtol | Newton iterations | gain_100k_db | gain_500k_db |
|---|---|---|---|
| 1 (as run) | 90,690 | -3.00955 | -27.9456 |
| 2 | 77,156 | -2.99785 | -27.9379 |
| 3 | 69,193 | the fit leaves 29.3 uV rms, more than its 20 uV | |
| 7 | 42,910 | -3.02525 | -27.9541 |

trtol 2 already moves the 100 kHz gain by 0.0117 dB, past its 0.005 dB tolerance, and trtol 3 leaves enough step noise on VOUT that the fit refuses the record, so the benches keep trtol 1. A value of 1.5 ran exactly as 1.

Two settings were run on whole figures. reltol 2e-3 with chgtol 2e-14 cut the response run by 34 % but moved gain_100k_db by 0.0095 dB (tt, 3 to 13 us, on the fitted record below). On the offset deck the same pair moved offset_mv from -0.993 to -1.189 mV. The rejection deck's tones were tried at three times their amplitude (30 mV on VDD, 6 mV on VREF and VSG) at reltol 1e-3: at tt every figure stayed within 0.08 dB of the 10 mV run at reltol 1e-4, but at the slow corners the ripple takes VDD 60 mV below 1.08 V at the tones' common peaks and the in-band VDD figure read 45.34 dB at ss_cold (47.11 dB with 10 mV) and 46.17 dB at ss_hot (46.61 dB), below its 46.23 dB limit there, so the deck keeps 10 mV and 2 mV at reltol 1e-4.

## Records

Every filter bench starts from the preset state at READY, about 0.39 us after EN, and the filter then rings into its steady state with its slow pole pair, which decays by 0.918 a clock period (0.914 +- 0.082j from the ratio set). The old records waited that ringing out: the 100 kHz and 500 kHz gains were read from 15 us, the DC levels from 12 and 26 us, the offset from 10 us. The new records fit it. coobiq/measure.py's tone fit takes the slow pole pair as two more columns, a decaying cosine and sine, with the pole itself fitted (see below), and fails when the fit leaves more than 20 uV rms, which no transistor record does (0.03 to 7 uV in the runs below). The fit serves the response, dcgain, offset, THD, settling and rejection benches and the model bench's 50 kHz run, each switched on by its `--settling` flag (`--final-from` for the settling bench).

The old records were not settled at their windows either, so the fit on the old record itself already reads differently: the response record's residual at 15 to 25 us is 33 uV rms against 3 uV once the ringing is fitted, and the dcgain windows at 12 to 14 and 26 to 28 us still held about 140 uV of ringing on the high level.

| Bench | Old record | New record | Why this length |
|---|---|---|---|
| response | 25 us, fit 15 to 25 us | 12.05 us, fit 2 to 12 us | the fit needs one whole 100 kHz period; over 6 to 8 us windows the ringing and the 100 kHz tone trade amplitude and the gain moves by up to 0.01 dB |
| dcgain | 28 us, step at 14 us, means at 12 to 14 and 26 to 28 us | 14.65 us, step at 7 us, fits at 0.8 to 7 and 7.6 to 14.6 us | a 200 mV step rings with about 150 mV; a 5 us fit read the level up to 330 uV off the 7 us one at ff_hot, 6.2 and 7 us fits agree within 18 uV at every corner |
| offset | 12 us, mean at 10 to 12 us | 2.25 us, fit at 0.8 to 2.2 us | the offset's ringing is a few millivolts; see the check below |
| thd | 120.1 us, four periods from 20 us | 108.1 us, four periods from 8 us | the row's four periods of 40 kHz are 100 us; the fit removes the last 7 mV of ringing at 8 us |
| settling | 20 us, final value the mean of the last 1 us | 13.5 us, final value fitted from 3 us | the step settles 10.8 us after READY, so the record ends about 2 us after it |
| rejection | 56.2 us, 40 us window from 16 us | 42.2 us, 40 us window from 2 us | the four tones need one whole 25 kHz period, because a shorter window lets their products (VDD's second harmonic on 50 kHz, VREF less VSG on 25 kHz) into the fit |
| model (50 kHz) | 35 us, one period from 15 us | 22 us, one period from 2 us | half a period read 0.010 dB off at tt |
| window | 11 us, measured at 10 to 11 us | 8 us, measured at 7 to 8 us | the output is near its final level by 7 us; the window moved by at most 0.41 ns (ss_hot) |
| wakeup | 4.2 us, enables at 3.05 us | 3.2 us, enables at 2.05 us | the reference has settled in preset long before 2 us; the figures moved by at most 0.02 ns and 2 parts in 10^6 of a percent |
| response, second cut | 12.05 us, fit 2 to 12 us | 10.85 us, fit 0.8 to 10.8 us | the fit holds the ringing from 0.4 us after READY, and the gains moved by at most 0.0008 dB |
| model (50 kHz), second cut | 22 us, one period from 2 us | 21 us, one period from 1 us | the gains moved by at most 0.0002 dB |
| window, second cut | 8 us, measured at 7 to 8 us | 6.2 us, measured at 5.2 to 6.2 us, the step-holding pulse from 5 us | every window figure moved by less than 0.6 ns |

The rejection measurement also takes the sample rate from the bench's clock frequency (`--clock`). At ss_cold, with the ripple moving the phase edges by a few hundred picoseconds, the rate measured from the window's first and last instants came out 5 ppm high, which put the clock tone's alias 25 Hz off its 50 kHz bin and left the window with no whole common period.

The offset's short fit was checked against the 12 us records of the nominal run at tt and ss_hot and of the first five mismatch samples at tt, all made at 25fdfc0. The nominal runs read within 0.02 mV. Four of the mismatch samples read within 0.05 mV of their old figures, and the fifth reads -0.054 mV against -0.249 mV, because its output still swings back by about 1 mV across the 1.4 us that the fit sees, which leaves the fit's constant poorly held (fits ending at 4 to 8 us read 0.03 to 0.15 mV off the old figure). The 30-sample statistics moved by 0.04 mV (3 sigma) and 0.014 mV (sigma).

The pole is first looked for within 0.01 of the ratio set's value. Only where that leaves more than 20 uV rms does the fit search the whole decaying, oscillating range, which a planted fault with every array one unit short needs (its pole is 0.928 at 0.057 rad). A wide search everywhere was tried first and gave seven-sample offset fits that moved by up to 8 mV on some mismatch samples, because with seven samples a distant pole fits as well as the right one.

A window bench with one gate-level sequencer clocking both cores was tried and dropped. Its figures moved by up to 0.89 ns (window_length_ns at tt), because the sequencer then drives two clock generators, and it did not run faster on the loaded machine.

A response run with its tones started at the phase (and the 50 kHz run with the source level within 50 mV) where the ideal filter rings least after READY cut the ringing by 3.5 to 5 times, but half a period of the 50 kHz tone still read 0.020 dB off at tt, so the model bench keeps one whole period.

A THD record of 102.1 us, four periods from 2 us, was tried and rejected. On the same 108.1 us record at tt (a run of the deck at b527005 made the same day), thd_dbc reads -86.98 dBc from 2 us against -87.91 dBc from 8 us, 0.93 dB apart, which is 1.09 dB from the -88.07 dBc that the fit reads on the reference run's record and so past the 1 dB that the tolerance allows. The harmonics are about 7 uV, the size of the fit's residual, and the 51 mV of ringing left at 2 us raises the second harmonic from 6.4 to 7.5 uV. Later starts read -87.12 dBc (3 us), -87.37 (4 us), -87.62 (5 us) and -87.83 (6 us).

## Old against new

Old is the reference run at 25fdfc0 (`signoff sim signoff/coobiq.toml BENCH --corner tt` and `--corner ss_hot`, 2026-12-26), new the clean-clone CI run at a647290. The third column applies the new measurement to the old record, and its difference from the new figure is the part held to the tolerance.

| Figure | Corner | Old | New measurement, old record | New | Record part | Tolerance |
|---|---|---|---|---|---|---|
| response.gain_100k_db | tt | -2.9985 | -3.0044 | -3.0066 | 0.0022 | 0.005 |
| response.gain_100k_db | ss_hot | -3.0088 | -3.0146 | -3.0146 | 0.0000 | 0.005 |
| response.gain_500k_db | tt | -27.919 | -27.941 | -27.938 | 0.003 | 0.005 |
| response.gain_500k_db | ss_hot | -27.929 | -27.951 | -27.952 | 0.001 | 0.005 |
| dcgain.gain_db | tt | -0.0206 | -0.0149 | -0.0161 | 0.0012 | 0.005 |
| dcgain.gain_db | ss_hot | -0.0246 | -0.0195 | -0.0193 | 0.0002 | 0.005 |
| dcgain.source_gain_db | tt | -0.0788 | -0.0731 | -0.0745 | 0.0014 | 0.005 |
| dcgain.source_gain_db | ss_hot | -0.0908 | -0.0856 | -0.0855 | 0.0001 | 0.005 |
| dcgain.input_resistance_kohm | tt | 743.4 | 743.3 | 741.6 | 0.2 % | 1 % |
| dcgain.input_resistance_kohm | ss_hot | 653.6 | 653.9 | 652.7 | 0.2 % | 1 % |
| offset.offset_mv | tt | -0.975 | -0.992 | -0.993 | 0.001 | 0.1 |
| offset.offset_mv | ss_hot | -0.329 | -0.351 | -0.352 | 0.001 | 0.1 |
| offset.preset_start_mv | tt | 0.245 | | 0.245 | 0.000 | 0.1 |
| offset.preset_start_mv | ss_hot | 0.262 | | 0.262 | 0.000 | 0.1 |
| offset 3 sigma band, 30 samples | tt | -13.77 to 11.24 | | -13.81 to 11.28 | 0.04 | 0.1 |
| offset sigma, 30 samples | tt | 4.168 | | 4.182 | 0.014 | 0.1 |
| thd.thd_dbc | tt | -88.58 | -88.07 | -87.91 | 0.16 | 1 |
| settling.settle_us | tt | 10.805 | 10.805 | 10.805 | 0 | 0.2 |
| rejection.psrr_vdd_inband_db | tt | 46.90 | 46.91 | 47.23 | 0.32 | 0.5 |
| rejection.psrr_vdd_inband_db | ss_hot | 46.61 | 46.61 | 46.61 | 0.00 | 0.5 |
| rejection.psrr_vdd_clock_db | tt | 32.13 | 32.13 | 32.18 | 0.05 | 0.5 |
| rejection.psrr_vdd_clock_db | ss_hot | 28.70 | 28.70 | 28.70 | 0.00 | 0.5 |
| rejection.rejection_vref_db | tt | -5.746 | -5.745 | -5.743 | 0.002 | 0.5 |
| rejection.rejection_vref_db | ss_hot | -5.712 | -5.712 | -5.711 | 0.001 | 0.5 |
| rejection.rejection_vsg_db | tt | 3.486 | 3.486 | 3.483 | 0.003 | 0.5 |
| rejection.rejection_vsg_db | ss_hot | 3.496 | 3.496 | 3.500 | 0.004 | 0.5 |
| model.transistor_gain_50k_db | tt | -0.2238 | -0.2236 | -0.2224 | 0.0012 | 0.005 |
| model.transistor_gain_50k_db | ss_hot | -0.2317 | -0.2307 | -0.2306 | 0.0001 | 0.005 |
| model.gain_error_50k_db | tt | 0.0012 | | 0.0026 | 0.0014 | 0.005 |
| model.gain_error_50k_db | ss_hot | 0.0013 | | 0.0001 | 0.0012 | 0.005 |
| window.window_length_ns | tt | 63.49 | | 63.42 | 0.07 | 1 |
| window.window_length_ns | ss_hot | 48.06 | | 47.65 | 0.41 | 1 |
| window.window_end_ns | tt | 4.61 | | 4.61 | 0.00 | 1 |
| window.window_end_ns | ss_hot | 6.94 | | 6.94 | 0.00 | 1 |
| wakeup.wake_ns | tt | 390.39 | | 390.37 | 0.02 | 1 |
| wakeup.wake_ns | ss_hot | 390.61 | | 390.61 | 0.00 | 1 |
| wakeup.bias_error_pct | ss_hot | 0.02945 | | 0.02945 | 0.00000 | 0.01 |
| wakeup.ota_error_mv | ss_hot | 0.03235 | | 0.03235 | 0.00000 | 0.1 |

The model's settle_us (10.8 us), noise and block figures come from decks that did not change and read the same. The supply (230.3 uA at tt), stability and switch benches did not change. powerdown.ipd_ua at ff_hot moved from 0.94 to 1.08 uA because its deck now carries the ADC's idle front end (doc/notes/adc-load.md), not because of its record.

The record parts all lie within their tolerances, the largest being the rejection in band at tt (0.32 of 0.5 dB, from reltol 3e-4) and the window length at ss_hot (0.41 of 1 ns). The method parts do not: the 100 kHz gain moved by 0.0059 dB at tt and 0.0058 dB at ss_hot from the fit alone, the 500 kHz gain by 0.022 dB, the DC gain by 0.0057 dB and THD by 0.5 dB, each because the old window still held the filter's ringing (33 uV rms on the response record at 15 to 25 us, against 3 uV with the ringing fitted, and about 140 uV on the dcgain record's high level at 26 to 28 us). The new figures are the settled ones.

### Second cut

The second cut was compared on 2026-12-26 at b527005, with both measurements applied to the same record at tt and at ss_hot. The records came from `signoff sim signoff/coobiq.toml BENCH --corner C --samples 0 --out DIR` with the deck as it stood at b527005 (the response run at tt and the window run at ss_hot were made by a teammate from main the same day, and the window run's own post had failed for want of scipy, so it was measured by hand). The old windows were `--from 2e-6 --to 12e-6` for the response and `--from 7e-6 --to 8e-6` for the window, the new ones `--from 0.8e-6 --to 10.8e-6` and `--from 5.2e-6 --to 6.2e-6`. The model's two windows were read by coobiq/model_bench.py's own functions on the 22 us macro record, with TONE_FROM and TONE_TO set to each window in turn. The window's new figures come from runs of the new deck, because its step-holding pulse moves with the window. The last column is the new figure against the reference run's record under the fit (the third column of the table above, or its old figure where that column is empty), which is what the tolerance holds.

| Figure | Corner | Old record | New record | Change | Against the reference | Tolerance |
|---|---|---|---|---|---|---|
| response.gain_100k_db | tt | -3.0066 | -3.0068 | -0.0002 | 0.0024 | 0.005 |
| response.gain_100k_db | ss_hot | -3.0146 | -3.0151 | -0.0005 | 0.0005 | 0.005 |
| response.gain_500k_db | tt | -27.9384 | -27.9392 | -0.0008 | 0.0018 | 0.005 |
| response.gain_500k_db | ss_hot | -27.9517 | -27.9525 | -0.0008 | 0.0015 | 0.005 |
| model.transistor_gain_50k_db | tt | -0.22241 | -0.22228 | +0.00014 | 0.0013 | 0.005 |
| model.transistor_gain_50k_db | ss_hot | -0.23057 | -0.23038 | +0.00019 | 0.0003 | 0.005 |
| model.gain_error_50k_db | tt | 0.00256 | 0.00270 | +0.00014 | 0.0015 | 0.005 |
| model.gain_error_50k_db | ss_hot | 0.00008 | 0.00011 | +0.00003 | 0.0012 | 0.005 |
| window.window_length_ns | tt | 63.42 | 63.26 | -0.16 | 0.23 | 1 |
| window.window_length_ns | ss_hot | 47.65 | 48.22 | +0.57 | 0.16 | 1 |
| window.window_end_ns | tt | 4.61 | 4.40 | -0.21 | 0.21 | 1 |
| window.window_end_ns | ss_hot | 6.94 | 6.94 | +0.00 | 0.00 | 1 |
| window.window_start_ns | tt | 41.38 | 41.20 | -0.18 | | 1 |
| window.window_start_ns | ss_hot | 59.40 | 58.95 | -0.45 | | 1 |
| thd.thd_dbc (rejected) | tt | -87.91 | -86.98 | +0.93 | 1.09 | 1 |

The window's figures for each output level moved by at most 0.22 ns at tt and 0.57 ns at ss_hot. At tt the window reads shorter and ends earlier, the pessimistic direction. At ss_hot it reads 0.57 ns longer, the optimistic direction, with its start 0.45 ns earlier and its end unchanged within 0.01 ns. The 11 us reference record read 48.06 ns there, between the two.

Each kept change was rerun once at tt with the new deck and read as predicted. The response's 10.85 us run gave -3.0068 and -27.9392 dB, the model's 21 us macro run gave -0.22228 dB and a gain error of 0.00270 dB, and the window's run at tt is the one in the table. The planted short-array fault was run on the new response deck at tt and ss_hot from a copy of the tree with the patch applied and the arrays rebuilt. The fit found its pole from 0.8 us, and gain_100k_db read -7.10 and -7.13 dB, so the fault is still caught. No clean-clone CI run has been made since the second cut.

ngspice's "Total analysis time" of each run follows. Four to eight runs shared the eight cores at the time, so the seconds per microsecond are not comparable with the CI run's.

| Run | Record | CPU s |
|---|---|---|
| response at tt, old deck | 12.05 us | 179.7 |
| response at ss_hot, old deck | 12.05 us | 167.8 |
| response at tt, new deck | 10.85 us | 180.6 |
| short-array fault on the response at tt, new deck | 10.85 us | 144.5 |
| short-array fault on the response at ss_hot, new deck | 10.85 us | 126.1 |
| model macro at tt, old | 22 us | 354.4 |
| model macro at ss_hot, old | 22 us | 285.2 |
| model macro at tt, new | 21 us | 306.2 |
| window at tt, old deck | 8 us | 169.9 |
| window at ss_hot, old deck | 8 us | 142.1 |
| window at tt, new deck | 6.2 us | 117.1 |
| window at ss_hot, new deck | 6.2 us | 116.5 |
| thd at tt, old deck | 108.1 us | 1619.3 |

## Cost

CPU seconds of ngspice by bench, from each run's own "Total analysis time". Old is the reference CI run's median CPU per simulated microsecond in the README (6.5 to 7.3 s/us, rejection 9.6, window 9.8, wakeup 24.7) times its record lengths and runs; the model bench and the fault on it are its macro runs of 206 to 242 s. New is the CI run at a647290 on eight cores, eight runs at a time.

| Bench | Runs | Old CPU s | New CPU s |
|---|---|---|---|
| rejection | 3 | 1661 | 1198 |
| dcgain | 9 | 1714 | 1012 |
| adc_load | 4 | (new) | 960 |
| thd | 1 | 841 | 851 |
| response | 9 | 1462 | 809 |
| model (macro runs) | 4 | about 900 | 617 |
| offset | 34 | 2856 | 528 |
| planted short-array fault | 4 | about 900 (model bench) | 335 (response bench) |
| window | 4 | 431 | 301 |
| wakeup | 4 | 415 | 282 |
| settling | 1 | 146 | 106 |
| supply, powerdown and its fault | 3 | about 60 | 56 |

The whole .ci/run took 122.2 CPU-minutes (user 7297 s, system 33 s) and 22.7 minutes of wall time on eight cores with an empty HOME, against 198.5 CPU-minutes before. ngspice took 117.6 of them, and everything else (builds, pytest, the flow, DRC, LVS, extraction, the post scripts) about 4.7. That misses both the 80 CPU-minutes and the 110 that the plan allows at most. The THD run alone is 14.2 CPU-minutes, over the 10 that any one simulation may take, because the row's four periods of 40 kHz are 100 us after settling at 7.9 s/us; every other run is under 7.2 CPU-minutes.

What is left is set by the macro's cost per simulated microsecond (6.6 to 8.5 s/us with eight runs at a time, 10 to 24 s/us for the two- and three-macro benches), which no setting above lowers without moving a figure past its tolerance, and by records that cannot shrink further: the row's own 100 us of THD, the 40 us window of the rejection tones, a whole period of the 100 kHz and 50 kHz tones, and 7 us of fit for each DC level. Beyond the rejected settings above, the next cuts each move a figure past its tolerance: the response's tones over half a period (up to 0.01 dB), the model's over half a period (0.010 to 0.020 dB), the dcgain levels over 5 us (up to 330 uV, 0.015 dB, at ff_hot), and the ADC record at 6 us (the read error at ss_cold moves from 47.9 to 53.5 uV, across its 48.8 uV limit). The ADC load bench, new here, costs 16 CPU-minutes by itself, because it needs two cores, the gate-level sequencer and reltol 1e-4.

At the CI run's seconds per microsecond, the second cut saves an estimated 3.5 CPU-minutes, with 1.2 us off each of the nine response runs and four fault runs (about 116 s), 1 us off each of the model's four macro runs (about 28 s) and 1.8 us off each of the four window runs (about 66 s). That leaves the estimate near 119 CPU-minutes, still above the 80 and the 110.

## Cuts tried after the second cut

Three more cuts were tried on records of this session (2026-12-26) and none was kept.

| Cut | Result |
|---|---|
| rejection over 20 us (2 to 22 us, half the tones' common period), with the grid's products at 125 to 300 kHz fitted as further tones | the in-band VDD figure read 24.7 dB against 47.2 dB on the same record over 40 us; over half a period the decaying slow mode and the 25 kHz tones are nearly collinear (condition number 7.5e3 without the products, 2.7e7 with them), so the fit amplifies microvolts of residual into millivolts |
| dcgain with 5 us fits, and with both levels fitted together with one pole pair | the levels moved by up to 3.8 mV (joint fit over 0.8 to 3 us) and 250 uV over 0.8 to 5 us at tt and ff_hot, against the 115 uV that 0.005 dB allows on the 200 mV step, because less than half a cycle of the 14 us ringing leaves the level and the pole poorly held |
| wakeup with both enables at 1.05 us (record 2.2 us) | the run at ss_hot stopped with "timestep too small" at node iref at 1.06 us, as the enables arrived |

## The run of the resized OTAs

The clean-clone .ci/run of the resized OTAs (doc/notes/ota-ranges.md) took 256.1 CPU-minutes (user 15260 s, system 104 s) and 55.2 minutes of wall time on eight cores with an empty HOME, of which ngspice took 203.6 CPU-minutes. The figures cannot be held against the 122.2 CPU-minutes of the run at a647290, because the machine ran slower on this day: the unchanged response deck of b527005 at tt took 263.5 CPU seconds for its 12.05 us (`signoff sim signoff/coobiq.toml response --corner tt --samples 0` on a checkout of b527005, beside other runs), against about 90 s in the reference run. What ngspice does per simulated microsecond did not change with the resize. The response run at tt takes 8,359 Newton iterations and 1,830 time points a microsecond (90,690 and 19,852 over 10.85 us) against 8,380 and 1,834 on the deck of b527005 (100,979 and 22,097 over 12.05 us), and a macro holds 208 kit transistors instead of 212, because the drawn OTA has 46 instead of 48. The sizer's own run in pytest grew from about 3 to about 10 minutes of one core on this machine, because its 400,000 starting draws (for the 62 degree phase margin range) and the noise estimate of every trial that meets the other ranges cost about 170,000 evaluations, against 24,000 before.

| Bench | Runs | CPU s in the run of the resized OTAs |
|---|---|---|
| rejection | 3 | 2222 |
| adc_load | 4 | 2039 |
| dcgain | 9 | 2005 |
| thd | 1 | 1636 |
| response | 9 | 1463 |
| model (macro runs) | 4 | 1261 |
| offset | 34 | 1252 |
| wakeup | 4 | 640 |
| window | 4 | 572 |
| planted short-array fault | 4 | 451 |
| settling | 1 | 273 |
| supply, powerdown and its fault | 3 | 142 |

The THD run alone took 27.3 CPU-minutes, and every other run at most 12.3 (rejection at tt). pytest took 17.9 minutes of wall time, beside a crossing run held at low priority for its first minutes.

## The run with the bank's schematic

The clean-clone .ci/run at 99a22cb, with the bank's schematic in the macro, took 257.5 CPU-minutes (user 15347 s, system 103 s) and 53.0 minutes of wall time on eight cores with an empty HOME, of which ngspice took 206.5 CPU-minutes (`make cpu-report`). The trial run at d94938d with the drawn bank extracted in every macro bench took 230.2 CPU-minutes and 48.8 minutes; its ngspice share was 186.9 CPU-minutes, because the bank's extraction adds no transistor and the two runs shared the machine with different loads. Neither is comparable with the 122.2 CPU-minutes of a647290 (see above).

| Bench | Runs | CPU s at 99a22cb | Longest run, CPU s |
|---|---|---|---|
| rejection | 3 | 2530 | 895 (tt) |
| adc_load | 4 | 2283 | 580 |
| dcgain | 9 | 1938 | 246 |
| thd | 1 | 1643 | 1643 |
| response | 9 | 1525 | 200 |
| offset | 34 | 1093 | 38 |
| wakeup | 4 | 575 | 167 |
| window | 4 | 516 | 156 |
| settling | 1 | 197 | 197 |
| supply, powerdown | 2 | 91 | 51 |

On this machine the THD run (27.4 CPU-minutes) and the rejection run at tt (14.9) are above the 10 CPU-minutes that a simulation may take; the THD record is the row's own floor, the rejection record the 40 us that its four tones need at reltol 1e-4.

The clean-clone run at 8308264, which changed only the datasheet's reader and its test, took 248.6 CPU-minutes (user 14820 s, system 97 s) and 52.5 minutes, with the same verdicts.
