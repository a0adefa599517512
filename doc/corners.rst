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

The table below is the full run on the first resized sizing, A1 (doc/notes/adc-load.md), with
the sizer's phase margin range at 55 to 60 degrees (`make crossings JOBS=2`, 2026-12-26, read
from the run's printed rows). opcheck did not run at ss_hot_bcs, because its make target stops
at the first failing command.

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
     - -2.988
     - -3.018
     - -3.007
     - -3.008
     - -3.005
     - -3.015
     - -3.021
     - -3.009
   * - dc_gain
     - -0.1 to 0.1 dB
     - -0.0117
     - -0.02075
     - -0.01477
     - -0.02192
     - -0.0139
     - -0.02026
     - -0.01814
     - -0.006828
   * - offset
     - -30 to 30 mV
     - 1.662
     - 1.274
     - 4.083
     - 2.926
     - 3.469
     - 1.861
     - 3.634
     - 0.3627
   * - wake_time
     - at most 1000 ns
     - 390.2
     - 390.4
     - 390.4
     - 390.4
     - 390.5
     - 390.4
     - 390.6
     - 390.3
   * - wake_bias
     - at most 1 %
     - 0.002666
     - 0.01286
     - 0.006417
     - 0.03421
     - 0.002415
     - 0.02017
     - 0.01904
     - 0.01451
   * - wake_ota
     - at most 2 mV
     - 0.0003729
     - 0.01668
     - 0.01118
     - 0.006229
     - 0.0003266
     - 0.007639
     - 0.03625
     - 0.004152
   * - stopband
     - at most -25 dB
     - -27.94
     - -27.95
     - -27.94
     - -27.95
     - -27.94
     - -27.95
     - -27.95
     - -27.95
   * - phase_margin_ota1
     - at least 55 deg
     - 70.34
     - 63.24
     - 65.11
     - 62.41
     - 66.39
     - 63.51
     - 60.27
     - 67.66
   * - phase_margin_ota2
     - at least 55 deg
     - 66.22
     - 58.64
     - 60.89
     - 57.7
     - 62.26
     - 58.88
     - 54.95 (missed)
     - 63.65
   * - model_agreement
     - at most 0.2 dB
     - 0.0001454
     - 0.0007418
     - 0.0006601
     - 0.0002538
     - 0.0003637
     - 0.0002757
     - 0.0006302
     - 0.0005794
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
   * - noise_stretch
     - at most 200 uVrms
     - 151.5
     - 182.0
     - 151.7
     - 183.0
     - 152.1
     - 183.5
     - 189.6
     - 178.3
   * - preset_start
     - at most 1 mV
     - 0.2127
     - 0.06923
     - 0.3291
     - 0.2218
     - 0.3145
     - 0.05678
     - 0.2658
     - 0.1172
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
     - 58.51
     - 162.0
     - 103.4
     - 122.0
     - 76.29
     - not run
     - 59.25
   * - ota_swing_saturation
     - at least 50 mV
     - 112.7
     - 54.21
     - 112.2
     - 53.31
     - 112.6
     - 54.17
     - not run
     - 54.38

A1 holds every row at every crossing but one: the second OTA's phase margin reads 54.95 deg
in slow devices at 105 C with best-case passives, 0.05 deg below its row. The noise row is met
at every crossing, 151.5 to 189.6 uVrms, highest at ss_hot_bcs. The saturation margins keep
3.3 to 8.5 mV at the hot crossings. The sizer's phase margin range was then raised to 62 degrees
at every corner (coobiq/ota_targets.toml), which gave the sizing that was kept (A2). A2 reads
60.5, 63.4 and 74.8 deg for the second OTA and 65.5, 68.3 and 78.9 deg for the first at
ss_hot_bcs, ff_hot and ff_cold_high (`signoff sim signoff/crossings.toml stability --corner
ss_hot_bcs,ff_hot,ss_hot,ff_cold_high`, 2026-12-26).

The kept sizing A2 then ran at every crossing, with the schematic capacitor arrays (`make
crossings` at ff_cold_high, ff_hot_low, sf_cold and sf_hot, then at fs_cold, fs_hot, ss_hot_bcs
and ff_hot_wcs at ebb0d9d, 2026-12-26). Every row that the runs measured held. The noise estimate
reads 155.0 to 188.1 uVrms, highest at ss_hot_bcs, and the phase margins at ss_hot_bcs are 65.5
and 60.5 deg. At ff_hot_wcs the response and dcgain posts refused their records, because the fit
of the tones and the slow mode left 27.2 and 22.4 uV rms against the 20 uV that it allows. The
response record holds two steps of 116 and 153 uV in VOUT's samples at 5.0 and 8.2 us, each of
which then decays with the slow mode, and neither lines up with the signal's level or phase. Both
decks were rerun by hand at reltol 1e-4 in place of 1e-3 (the run folders' decks, with the same
start-up file). The fit then leaves 1.4 uV rms on the response, which reads -3.014 dB at 100 kHz
and -27.953 dB at 500 kHz, so the steps were the transient's own error at reltol 1e-3
(doc/notes/crossing-step-error.md).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_cold_high
     - ff_hot_low
     - sf_cold
     - sf_hot
   * - gain_100k
     - -3.4 to -2.6 dB
     - -3.002
     - -3.018
     - -3.006
     - -3.009
   * - dc_gain
     - -0.1 to 0.1 dB
     - -0.01561
     - -0.01999
     - -0.01477
     - -0.02307
   * - offset
     - -30 to 30 mV
     - 1.804
     - 1.371
     - 4.101
     - 2.827
   * - wake_time
     - at most 1000 ns
     - 390.2
     - 390.3
     - 390.5
     - 390.4
   * - wake_bias
     - at most 1 %
     - 0.002292
     - 0.0186
     - 0.002596
     - 0.03536
   * - wake_ota
     - at most 2 mV
     - 0.0003426
     - 0.003999
     - 0.006554
     - 0.02024
   * - stopband
     - at most -25 dB
     - -27.94
     - -27.96
     - -27.94
     - -27.95
   * - phase_margin_ota1
     - at least 55 deg
     - 78.93
     - 69.64
     - 72.38
     - 68.43
   * - phase_margin_ota2
     - at least 55 deg
     - 74.85
     - 65.25
     - 68.38
     - 63.97
   * - model_agreement
     - at most 0.2 dB
     - 0.002062
     - 0.001125
     - 0.0005759
     - 0.001784
   * - model_settling
     - at most 13 us
     - 10.8
     - 10.8
     - 10.8
     - 10.8
   * - preset_start
     - at most 1 mV
     - 0.2029
     - 0.1031
     - 0.3613
     - 0.2882
   * - switch_tau
     - at most 5 ns
     - 0.6913
     - 1.501
     - 2.285
     - 2.043
   * - ota_saturation
     - at least 50 mV
     - 162.8
     - 57.55
     - 162
     - 103.5
   * - ota_swing_saturation
     - at least 50 mV
     - 112.7
     - 54.31
     - 112.2
     - 53.4

Mismatch at the worst corner
----------------------------

The figures below are those of the OTA before its resize. At that time ff_hot had the largest
nominal offset of the four locked corners (-3.60 mV with the extracted OTA in the sign-off run),
so the offset bench ran there with 300 fixed-seed mismatch samples on the schematic OTA, with the
earlier sequencer whose READY came 400 ns later, reading its window 10 to 12 us into the run.
`make offset-300` now runs both OTAs from their extracted layout, as W11 asks. On the resized OTAs
it was started once (`make offset-300 JOBS=6`, 2026-12-26) and stopped after 36 of the 300
samples to leave the machine to the sign-off run, so the 300-sample figure has not been rerun.
With the resized OTAs the largest nominal offset is +4.56 mV at ss_cold, and the 30 samples at
tt read a sigma of 2.86 mV against 4.18 mV before.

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
