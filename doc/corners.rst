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
dcgain, offset, stability, switches and wakeup) with nominal devices and both OTAs extracted,
and opcheck on the schematic OTA with `--schematic`. scripts/crossings_table.py prints the table
below from the runs' spec/values.csv files.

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
     - -2.995
     - -3.017
     - -3
     - -3.015
     - -2.998
     - -3.013
     - -3.014
     - -3.011
   * - dc_gain
     - -0.1 to 0.1 dB
     - -0.01485
     - -0.0199
     - -0.01458
     - -0.01938
     - -0.01359
     - -0.01879
     - -0.0185
     - -0.01961
   * - offset
     - -30 to 30 mV
     - -1.523
     - -2.336
     - 0.6253
     - -0.7395
     - -0.1353
     - -1.652
     - -0.1925
     - -3.166
   * - wake_time
     - at most 1000 ns
     - 790.3
     - 790.4
     - 790.5
     - 790.1
     - 790.4
     - 790.1
     - 790.7
     - 790.2
   * - wake_bias
     - at most 1 %
     - 0.02892
     - 0.0007211
     - 0.001007
     - 0.01552
     - 0.0001649
     - 0.00125
     - 0.000684
     - 0.08842
   * - wake_ota
     - at most 2 mV
     - 0.009784
     - 0.0004458
     - 0.0002864
     - 0.0006362
     - 9.57e-05
     - 0.000397
     - 0.00173
     - 0.001761
   * - stopband
     - at most -25 dB
     - -27.92
     - -27.93
     - -27.92
     - -27.94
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
JOBS=3` on 2026-12-25 at this design, and from the wakeup runs of that target
(`signoff sim signoff/crossings.toml wakeup --corner CROSSING`), which were run again once the
wakeup deck held its steps to 1 ns (doc/notes/wakeup-timestep-sf-cold.md), because its first run
at sf_cold stopped on a clock edge. Each run's cells.spice holds the OTA as extracted by Magic
from build/layout/ota.gds, although signoff sim labels the figures as schematic ones. opcheck
judges the schematic OTA, whose operating point the capacitance-only extraction does not move.

The closest rows are the saturation margins at the hot crossings, where xm6 keeps 51.5 to 52.8 mV
with the output at 0.25 V against 50 mV, as at ss_hot and ff_hot
(doc/notes/ota-saturation-window.md), and the second OTA's phase margin of 65.1 deg in slow
devices with best-case passives, against 55 deg. The switch time constant peaks at 2.4 ns in the
same corner, well inside 5 ns. wake_time_stretch misses its 500 ns everywhere, as at the locked
corners, and gates nothing.

Mismatch at the worst corner
----------------------------

ff_hot has the largest nominal offset of the four locked corners (-3.53 mV with the extracted
OTA in the sign-off run), so `make offset-300 JOBS=5` runs the offset bench there with 300
fixed-seed mismatch samples (`signoff sim signoff/coobiq.toml offset --corner ff_hot --samples
300 --schematic`). It takes the schematic OTA, whose extraction runs every finger as a device of
its own and took about 1.5 times as long per run, with the same DC operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - 300 samples at ff_hot, schematic OTA
     - 30 samples at tt, extracted OTA (sign-off run)
   * - Nominal offset
     - -3.73 mV
     - -0.69 mV (-3.53 mV at ff_hot)
   * - Mean of the samples
     - -4.00 mV
     - -0.33 mV
   * - Sigma
     - 4.54 mV
     - 3.64 mV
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
