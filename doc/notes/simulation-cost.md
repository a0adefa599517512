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
| abstol 1e-10, abstol 1e-11, vntol 1e-5, itl4 30, trtol 1 or 20, xmu 0.3, bypass | within 2 % | up to 83 uV (xmu) |
| maximum step 20 ns | -0.3 % | 4 uV |
| clock source edges of 3 ns in place of 1 ns | -1 % | |

Two settings were run on whole figures. reltol 2e-3 with chgtol 2e-14 cut the response run by 34 % but moved gain_100k_db by 0.0095 dB (tt, 3 to 13 us, on the fitted record below). On the offset deck the same pair moved offset_mv from -0.993 to -1.189 mV. The rejection deck's tones were tried at three times their amplitude (30 mV on VDD, 6 mV on VREF and VSG) at reltol 1e-3: at tt every figure stayed within 0.08 dB of the 10 mV run at reltol 1e-4, but at the slow corners the ripple takes VDD 60 mV below 1.08 V at the tones' common peaks and the in-band VDD figure read 45.34 dB at ss_cold (47.11 dB with 10 mV) and 46.17 dB at ss_hot (46.61 dB), below its 46.23 dB limit there, so the deck keeps 10 mV and 2 mV at reltol 1e-4.

## Records

Every filter bench starts from the preset state at READY, about 0.39 us after EN, and the filter then rings into its steady state with its slow pole pair, which decays by 0.918 a clock period (0.914 +- 0.082j from the ratio set). The old records waited that ringing out: the 100 kHz and 500 kHz gains were read from 15 us, the DC levels from 12 and 26 us, the offset from 10 us. The new records fit it. coobiq/measure.py's tone fit takes the slow pole pair as two more columns, a decaying cosine and sine, with the pole itself fitted within 0.01 of the ratio set's value, and fails when the fit leaves more than 20 uV rms, which no transistor record does (0.03 to 4 uV in the runs below). The fit serves the response, dcgain, offset, THD, settling and rejection benches and the model bench's 50 kHz run, each switched on by its `--settling` flag.

The old records were not settled at their windows either, so the fit on the old record itself already reads differently: the response record's residual at 15 to 25 us is 33 uV rms against 3 uV once the ringing is fitted, and the dcgain windows at 12 to 14 and 26 to 28 us still held about 140 uV of ringing on the high level.

| Bench | Old record | New record | Why this length |
|---|---|---|---|
| response | 25 us, fit 15 to 25 us | 13.05 us, fit 3 to 13 us | the fit needs one whole 100 kHz period; over 6 to 8 us windows the ringing and the 100 kHz tone trade amplitude and the gain moves by up to 0.01 dB |
| dcgain | 28 us, step at 14 us, means at 12 to 14 and 26 to 28 us | 15.65 us, step at 8 us, fits at 1 to 8 and 8.6 to 15.6 us | a 200 mV step rings with about 150 mV; fits shorter than 7 us read the level up to 100 uV off its long-record value, 7 us within 20 uV |
| offset | 12 us, mean at 10 to 12 us | 2.25 us, fit at 0.8 to 2.2 us | the offset's ringing is a few millivolts; seven samples read within 0.04 mV of a fit over 1 to 12 us on the reference's nominal run and two mismatch samples |
| thd | 120.1 us, four periods from 20 us | 108.1 us, four periods from 8 us | the row's four periods of 40 kHz are 100 us; the fit removes the last 7 mV of ringing at 8 us |
| settling | 20 us, final value the mean of the last 1 us | 13.5 us, final value fitted from 3 us | the step settles 10.8 us after READY, so the record ends about 2 us after it |
| rejection | 56.2 us, 40 us window from 16 us | 42.2 us, 40 us window from 2 us | the four tones need one whole 25 kHz period, because a shorter window lets their products (VDD's second harmonic on 50 kHz, VREF less VSG on 25 kHz) into the fit |
| model (50 kHz) | 35 us, one period from 15 us | 23 us, one period from 3 us | half a period read 0.010 dB off at tt |

The rejection measurement also takes the sample rate from the bench's clock frequency (`--clock`). At ss_cold, with the ripple moving the phase edges by a few hundred picoseconds, the rate measured from the window's first and last instants came out 5 ppm high, which put the clock tone's alias 25 Hz off its 50 kHz bin and left the window with no whole common period.

A window bench with one gate-level sequencer clocking both cores was tried and dropped. Its figures moved by up to 0.89 ns (window_length_ns at tt), because the sequencer then drives two clock generators, and it did not run faster on the loaded machine.
