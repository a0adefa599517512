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
