Corners, crossings and mismatch
===============================

The sign-off run holds every row at the four locked corners: tt (1.20 V, 27 C), ss_cold (1.08 V,
-20 C, worst headroom), ss_hot (1.08 V, 105 C, slowest) and ff_hot (1.32 V, 105 C, most
leakage), each with the passive corner that goes with it. Offset takes 30 fixed-seed mismatch
samples at tt and each gain row 5. The runs on this page are made once outside CI, because they
take too long for every landing, and their results are recorded here, misses included.

Crossings
---------

The crossings are the corners that the specification's ranges allow beyond the locked four:
fast devices at the cold end with the highest supply, fast devices hot at the lowest supply, the
two skewed corners at the lowest supply at both temperatures, and slow devices with best-case
passives against fast devices with worst-case passives. signoff/crossings.toml includes
signoff/coobiq.toml and adds them, so the locked corners of CI stay as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_cold_high
     - ff
     - 1.32 V
     - -20 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - typical
   * - sf_cold, fs_cold
     - sf, fs
     - 1.08 V
     - -20 C
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.08 V
     - 105 C
     - typical
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 105 C
     - best case
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - worst case

`make crossings` runs, at each crossing, every bench whose rows bind at every corner (response,
dcgain, offset, stability, switches, wakeup and model) with nominal devices and both OTAs
extracted, and opcheck on the schematic OTA with `--schematic`, one make target a crossing
(`make crossings JOBS=4`). scripts/crossings_table.py prints the table below from the runs'
spec/values.csv files.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_cold_high
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_hot_bcs
     - ff_hot_wcs
   * - gain_100k
     - -3.4 to -2.6 dB
     - -2.994
     - -3.016
     - -2.999
     - -3.014
     - -2.998
     - -3.013
     - -3.013
     - -3.01
   * - dc_gain
     - -0.1 to 0.1 dB
     - -0.01987
     - -0.02496
     - -0.01956
     - -0.02442
     - -0.01873
     - -0.02382
     - -0.02347
     - -0.02466
   * - offset
     - -30 to 30 mV
     - -1.6
     - -2.405
     - 0.547
     - -0.8152
     - -0.2049
     - -1.725
     - -0.2707
     - -3.235
   * - wake_time
     - at most 1000 ns
     - 390.1
     - 390.4
     - 390.2
     - 390.1
     - 390.2
     - 390.1
     - 390.6
     - 390.3
   * - wake_bias
     - at most 1 %
     - 0.09266
     - 0.1263
     - 0.08896
     - 0.1251
     - 0.007086
     - 0.1275
     - 0.1076
     - 0.1329
   * - wake_ota
     - at most 2 mV
     - 0.1142
     - 0.3034
     - 0.2782
     - 0.4183
     - 0.0008599
     - 0.3564
     - 0.4383
     - 0.2263
   * - stopband
     - at most -25 dB
     - -27.92
     - -27.93
     - -27.92
     - -27.93
     - -27.92
     - -27.93
     - -27.93
     - -27.93
   * - phase_margin_ota1
     - at least 55 deg
     - 84.69
     - 75.56
     - 79.41
     - 74.64
     - 80.68
     - 75.69
     - 71.19
     - 81.31
   * - phase_margin_ota2
     - at least 55 deg
     - 79.32
     - 70.34
     - 74.41
     - 69.34
     - 75.7
     - 70.46
     - 65.1
     - 76.67
   * - model_agreement
     - at most 0.2 dB
     - 0.0007287
     - 0.001585
     - 9.612e-05
     - 0.00151
     - 8.707e-05
     - 0.001027
     - 0.001617
     - 0.0003773
   * - model_settling
     - at most 13 us
     - 10.8
     - 10.8
     - 10.8
     - 10.8
     - 10.8
     - 10.8
     - 10.8
     - 10.8
   * - switch_tau
     - at most 5 ns
     - 0.6913
     - 1.501
     - 2.285
     - 2.043
     - 1.977
     - 1.829
     - 2.359
     - 0.9851
   * - ota_saturation
     - at least 50 mV
     - 162.1
     - 63.52
     - 161.1
     - 102.4
     - 136.2
     - 84.9
     - 102.4
     - 63.6
   * - ota_swing_saturation
     - at least 50 mV
     - 111.3
     - 52.52
     - 110.5
     - 51.45
     - 111.1
     - 52.45
     - 51.57
     - 52.77

Every row holds at every crossing, with nominal devices. The figures come from `make crossings
JOBS=4` on 2026-12-25 with the 400 ns wake-up (doc/notes/wake-up-500ns.md), before the preset
and clock-generator changes for the preset's start and the output window
(doc/notes/preset-start.md, doc/notes/output-window.md) and before the bench's IREF mirror
model. The crossings have not been rerun since, and the rows added with those changes (preset
start, output window, rejection) have no figure at the crossings yet.
Each run's cells.spice holds the OTA as extracted by Magic from build/layout/ota.gds, although
signoff sim labels the figures as schematic ones. opcheck judges the schematic OTA, whose
operating point the capacitance-only extraction does not move.

The closest rows are the saturation margins at the hot crossings, where xm6 keeps 51.4 to 52.8 mV
with the output at 0.25 V against 50 mV, as at ss_hot and ff_hot
(doc/notes/ota-saturation-window.md), and the second OTA's phase margin of 65.1 deg in slow
devices with best-case passives, against 55 deg. The switch time constant peaks at 2.4 ns in the
same corner, well inside 5 ns. Wake-up takes 390.1 to 390.6 ns, within the 500 ns of the stretch
row, with at most 0.13 % of bias error and 0.44 mV of OTA error at READY. The model agrees with
the transistors at 50 kHz to within 0.0016 dB. Its noise estimate, a stretch row that gates
nothing, reads 207 to 236 uVrms against 200, highest in slow devices at 105 C with best-case
capacitors (doc/notes/noise-stretch.md).

Mismatch at the worst corner
----------------------------

ff_hot has the largest nominal offset of the four locked corners (-3.60 mV with the extracted
OTA in the sign-off run), so `make offset-300 JOBS=5` runs the offset bench there with 300
fixed-seed mismatch samples (`signoff sim signoff/coobiq.toml offset --corner ff_hot --samples
300 --schematic`). It takes the schematic OTA, whose extraction runs every finger as a device of
its own and took about 1.5 times as long per run, with the same DC operating point. The 300
samples were run once, with the earlier sequencer whose READY came 400 ns later, and not again
since. The offset bench reads its window 10 to 12 us into the run, by when either sequencer has long
released preset.

.. list-table::
   :header-rows: 1

   * - Figure
     - 300 samples at ff_hot, schematic OTA
     - 30 samples at tt, extracted OTA (sign-off run)
   * - Nominal offset
     - -3.73 mV
     - -0.76 mV (-3.60 mV at ff_hot)
   * - Mean of the samples
     - -4.00 mV
     - -0.41 mV
   * - Sigma
     - 4.54 mV
     - 3.63 mV
   * - Range of the samples
     - -18.59 to 9.14 mV
     -
   * - Mean magnitude plus 3 sigma
     - 17.6 mV
     - 11.3 mV
   * - Limit
     - 30 mV
     - 30 mV

The 300-sample run meets the specification's offset row at the worst corner with 12.4 mV to
spare. Its sigma is 25 % above the 30-sample figure at tt, so the CI goal
offset_worst_corner_3sigma_mv, which adds three tt sigmas to the worst nominal offset (14.5 mV),
reads 3.1 mV below the 300-sample figure. The goal's 30 mV bound still holds with that much
added.

Wake-up across the enable phase
-------------------------------

`make wake-sweep` runs the wakeup bench at tt, ss_cold and ss_hot with the two tested macros'
enables moved together, so that EN steps across one clock period in eight steps of 25 ns. The
errors are read 1 ns before each macro's own PRESET falls, against the reference macro held in
preset.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN after the sampled CLK edge
     - EN to READY
     - Bias error at READY
     - OTA output error at READY
   * - tt
     - -20 ns
     - 220.4 ns
     - 0.0004 %
     - 0.0001 mV
   * - tt
     - 5 ns
     - 395.4 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 30 ns
     - 370.4 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 55 ns
     - 345.4 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 80 ns
     - 320.4 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 105 ns
     - 295.4 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 130 ns
     - 270.3 ns
     - 0.0005 %
     - 0.0001 mV
   * - tt
     - 155 ns
     - 245.3 ns
     - 0.0005 %
     - 0.0001 mV
   * - ss_cold
     - -20 ns
     - 220.7 ns
     - 0.0055 %
     - 0.0067 mV
   * - ss_cold
     - 5 ns
     - 395.7 ns
     - 0.0054 %
     - 0.0068 mV
   * - ss_cold
     - 30 ns
     - 370.7 ns
     - 0.0054 %
     - 0.0067 mV
   * - ss_cold
     - 55 ns
     - 345.7 ns
     - 0.0054 %
     - 0.0067 mV
   * - ss_cold
     - 80 ns
     - 320.7 ns
     - 0.0055 %
     - 0.0069 mV
   * - ss_cold
     - 105 ns
     - 295.7 ns
     - 0.0055 %
     - 0.0069 mV
   * - ss_cold
     - 130 ns
     - 270.7 ns
     - 0.0053 %
     - 0.0065 mV
   * - ss_cold
     - 155 ns
     - 245.7 ns
     - 0.0054 %
     - 0.0065 mV
   * - ss_hot
     - -20 ns
     - 220.6 ns
     - 0.0293 %
     - 0.0327 mV
   * - ss_hot
     - 5 ns
     - 395.6 ns
     - 0.0292 %
     - 0.0324 mV
   * - ss_hot
     - 30 ns
     - 370.6 ns
     - 0.0287 %
     - 0.0331 mV
   * - ss_hot
     - 55 ns
     - 345.7 ns
     - 0.0287 %
     - 0.0331 mV
   * - ss_hot
     - 80 ns
     - 320.6 ns
     - 0.0287 %
     - 0.0331 mV
   * - ss_hot
     - 105 ns
     - 295.6 ns
     - 0.0287 %
     - 0.0331 mV
   * - ss_hot
     - 130 ns
     - 270.6 ns
     - 0.0287 %
     - 0.0331 mV
   * - ss_hot
     - 155 ns
     - 245.6 ns
     - 0.0287 %
     - 0.0331 mV
