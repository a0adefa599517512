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
extracted, and opcheck on the schematic OTA with `--schematic`, one make target a crossing.
scripts/crossings_table.py prints the table from the runs' spec/values.csv files.

The table below is the run of the kept OTA sizing (A2, doc/notes/ota-ranges.md) with both OTAs and
the drawn capacitor bank extracted (`make crossings JOBS=4` at 6decd6d, 2026-12-26, tabulated by
scripts/crossings_table.py). The sign-off configuration has since gone back to the bank's
schematic in the macro, because the drawn bank moved the VREF rejection row, which the crossings
do not run (doc/notes/capbank-vref-rejection.md). The run of the same sizing with the schematic
arrays, which is the configuration signed off, is described under "Earlier sizings" and held
every row as well. Every row holds at every crossing. The noise estimate reads 152.1 to
185.3 uVrms, highest at ss_hot_bcs, against the 200 uVrms stretch row. The second OTA's phase
margin is lowest at ss_hot_bcs, 57.3 deg, 3.2 deg below the same sizing with the schematic
arrays, with the bank's 264 fF of wiring on n2. The offset reads 2.0 to 5.8 mV, 1.2 to 1.9 mV
above the schematic arrays at every crossing, and the preset start 0.33 to
0.70 mV against its 1 mV row.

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
     - -3.01
     - -3.041
     - -3.019
     - -3.04
     - -3.016
     - -3.038
     - -3.039
     - -3.029
   * - dc_gain
     - -0.1 to 0.1 dB
     - -0.02413
     - -0.03577
     - -0.02615
     - -0.03513
     - -0.02344
     - -0.0309
     - -0.03306
     - -0.02678
   * - offset
     - -30 to 30 mV
     - 3.447
     - 2.545
     - 5.839
     - 4.697
     - 4.569
     - 3.413
     - 5.586
     - 1.962
   * - wake_time
     - at most 1000 ns
     - 390.2
     - 390.3
     - 390.5
     - 390.4
     - 390.5
     - 390.4
     - 390.6
     - 390.3
   * - wake_bias
     - at most 1 %
     - 0.001967
     - 0.02634
     - 0.003055
     - 0.05175
     - 0.001407
     - 0.034
     - 0.04897
     - 0.01746
   * - wake_ota
     - at most 2 mV
     - 0.0003613
     - 0.009567
     - 0.009792
     - 0.04161
     - 0.001189
     - 0.02182
     - 0.02267
     - 0.007329
   * - stopband
     - at most -25 dB
     - -27.94
     - -27.96
     - -27.95
     - -27.96
     - -27.94
     - -27.96
     - -27.96
     - -27.96
   * - phase_margin_ota1
     - at least 55 deg
     - 75.77
     - 66.26
     - 67.82
     - 64.56
     - 69.98
     - 66.22
     - 61.03
     - 72.48
   * - phase_margin_ota2
     - at least 55 deg
     - 72.51
     - 62.79
     - 65.01
     - 61.17
     - 67.07
     - 62.78
     - 57.26
     - 69.3
   * - model_agreement
     - at most 0.2 dB
     - 0.01179
     - 0.01801
     - 0.01132
     - 0.01721
     - 0.0111
     - 0.01615
     - 0.01749
     - 0.01409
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
   * - preset_start
     - at most 1 mV
     - 0.4817
     - 0.356
     - 0.6417
     - 0.7016
     - 0.4591
     - 0.3278
     - 0.5536
     - 0.345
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
     - 162.8
     - 57.55
     - 162
     - 103.5
     - 125
     - 75.33
     - 103.5
     - 58.28
   * - ota_swing_saturation
     - at least 50 mV
     - 112.7
     - 54.31
     - 112.2
     - 53.4
     - 112.6
     - 54.26
     - 53.53
     - 54.49

Earlier sizings and the schematic arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first resized sizing, A1, ran at all eight crossings with the schematic arrays (`make crossings
JOBS=2`, 2026-12-26). It held every row but one: the second OTA's phase margin read 54.95 deg
in slow devices at 105 C with best-case passives, 0.05 deg below its row. Its noise estimate read
151.5 to 189.6 uVrms, and the saturation margins kept 3.3 to 8.5 mV at the hot crossings. The
sizer's phase margin range was then raised to 62 degrees at every corner (coobiq/ota_targets.toml),
which gave A2.

A2 ran at every crossing with the schematic arrays (`make crossings` at ff_cold_high, ff_hot_low,
sf_cold and sf_hot, then at fs_cold, fs_hot, ss_hot_bcs and ff_hot_wcs at ebb0d9d, 2026-12-26).
Every row held. The noise estimate read 155.0 to 188.1 uVrms and the phase margins at ss_hot_bcs
65.5 and 60.5 deg. At ff_hot_wcs the response and dcgain posts first refused their records,
because the fit of the tones and the slow mode left 27.2 and 22.4 uV rms against the 20 uV that it
allows. The response record held two steps of 116 and 153 uV in VOUT's samples, each of which then
decayed with the slow mode. Both decks were rerun by hand at reltol 1e-4 in place of 1e-3 (the run
folders' decks with the same start-up file). The fit then left 1.4 uV rms, and the figures read
-3.014 dB at 100 kHz, -27.953 dB at 500 kHz and -0.019 dB at DC, so the steps were the transient's
own error at reltol 1e-3 (doc/notes/crossing-step-error.md). The run with the bank extracted
passed the fit there at reltol 1e-3.

Mismatch at the worst corner
----------------------------

ff_hot had the largest nominal offset of the four locked corners when this run was first made, so
`make offset-300` runs the offset bench there with 300 fixed-seed mismatch samples. The run below
has both resized OTAs and the drawn capacitor bank from their extracted layouts (`make offset-300
JOBS=8` at 6decd6d, 2026-12-26), the configuration that the macro had then; it now simulates the
bank's schematic, whose arrays carry 1.2 to 1.9 mV less offset at the crossings. The earlier figures, from the OTA before its resize, run on its
schematic with an earlier sequencer, stand beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - 300 samples at ff_hot, resized OTAs and bank extracted
     - 300 samples at ff_hot, OTA before its resize, schematic
   * - Nominal offset
     - +1.78 mV
     - -3.73 mV
   * - Mean of the samples
     - +2.07 mV
     - -4.00 mV
   * - Sigma
     - 4.01 mV
     - 4.54 mV
   * - Range of the samples
     - -9.28 to +13.39 mV
     - -18.59 to 9.14 mV
   * - Mean magnitude plus 3 sigma
     - 14.1 mV
     - 17.6 mV
   * - Limit
     - 30 mV
     - 30 mV

The 300-sample run meets the specification's offset row at ff_hot with 15.9 mV to spare. The CI
goal offset_worst_corner_3sigma_mv adds three sigmas of the 30 samples at tt to the worst nominal
offset over the corners, and the sign-off run gives both. The preset start, a row of the
project's own on nominal devices, reads 0.69 mV at ff_hot in this run, and 57 of the 300 samples
read above its 1 mV (up to 2.00 mV). The row judges nominal devices only, and which mismatch moves
the start was not looked into.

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
