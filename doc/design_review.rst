Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Findings R1 to R8 come from the first review and changed the plan. S1 to S3 come
from a second reading of the revised plan. Each row gives the failing case, its severity, the
fix, and the test or run that covers it. A row whose covering run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the integrating capacitor wired permanently, preset in unity gain leaves it at 0 V,
       so V1 and V2 start at VREF, 150 mV below signal ground. Step settling then takes up to
       11.8 us and a model started at VSG reads 1.2 us optimistic.
     - risks step_settling, model_settling
     - A series transmission gate (four tgate cells) between each integrating capacitor and its
       OTA output opens in preset while the capacitor's output plate is tied to VSG. The
       capacitor stores VSG - VREF - Vos and each output starts at VSG.
     - The settling bench prints V1 and V2 at READY (v1_ready_v, v2_ready_v). The stability
       bench includes the series gate in the integrating loops. The model starts its step from
       the preset state, both outputs at VSG, with phase 1 first, and reads 10.8 us at every
       corner against 10.8 us from the settling bench at tt.
   * - R2
     - About 1,580 us of simulated macro time at 10 s/us does not fit CI on two cores.
     - blocks CI
     - One two-tone response bench, five mismatch samples for the gain rows, d_cosim for the
       sequencer in the long benches, faults on short benches. Trapezoidal integration with
       reltol 1e-3 halves the time steps of gear with reltol 1e-4 at the same gains, as
       response runs at tt on the schematic showed outside CI (10.5 against 4.4 s/us).
     - CPU per simulated microsecond is taken from the whole sign-off run and reported with
       each landing. The clean-clone CI run of 2026-12-25 read 3.2 s/us for response at tt and
       58.7 ngspice CPU-minutes in all.
   * - R3
     - The offset split had no margin, and a mirror at the sizer's minimum area gives 3.6 mV of
       OTA offset sigma and about 45 mV at the output.
     - risks offset_mismatch
     - Gate-area floors of 10 um2 per input device and 6.5 um2 per mirror device are ranges of
       the sizer, not penalties.
     - A pytest on the chosen sizing's predicted offset sigma, and offset_mismatch with 30
       samples. The 300-sample run at ff_hot outside CI reads a sigma of 4.01 mV and 14.1 mV of
       mean magnitude plus 3 sigma with the resized OTAs and the drawn bank extracted (4.54 and 17.6 mV
       before the resize, doc/corners.rst).
   * - R4
     - Minimum-length transmission gates have a dead band from about 0.42 to 0.63 V at ss_cold,
       which holds VSG and most of the signal.
     - risks gain_100k, dc_gain, stopband
     - Signal switches use 0.5 um channels (2 um NMOS, 4 um PMOS), whose lower thresholds leave
       no dead band over 0.25 to 0.65 V.
     - The switches bench sweeps the passed level at every corner and holds the worst time
       constant to 5 ns (row switch_tau). dcgain and response run at ss_cold. At the sf and fs
       crossings the worst time constant is 2.3 ns (doc/corners.rst).
   * - R5
     - The first ratio set was 0.5 dB off Butterworth at 200 kHz, and its two phasings differ
       by 0.27 dB at 50 kHz.
     - minor, risks model_agreement
     - Ratio set CA 32, CB 28, C1 = C3 = 5, C2 3, C4 6 units, with the damping on V1 of the
       same period.
     - A pytest checks the unit counts in the biquad netlist. The model reads the unit counts
       and phasing from the netlist, and row model_agreement compares its 50 kHz gain with
       the transistors at every corner: at most 0.0013 dB (ss_hot) in the clean-clone CI run
       of 2026-12-26.
   * - R6
     - A reference macro held with its clock stopped leaves its flip-flops undefined, so preset
       may read low and the comparison is meaningless.
     - risks wake_bias, wake_ota
     - Every macro starts in power-down with every flip-flop cleared. The reference is enabled
       with its clock held low.
     - The wakeup measurement fails unless the reference reads preset high and READY low at
       each instant it is compared at.
   * - R7
     - A free-running clock into the counter and READY flop spends the power-down logic budget.
     - minor
     - The counter and the READY flop run on the gated clock, and the clock generator's leakage
       has its own budget line.
     - The powerdown bench prints the current with the clock running and stopped, and their
       difference.
   * - R8
     - The kT/C noise figure was low by 1.36.
     - minor, stretch row
     - Noise lines corrected to 95 uVrms at 27 C and 107 uVrms at 105 C with 50 fF units.
     - tests/test_model.py checks the model's kT/C of one damped switched-capacitor integrator
       against its closed form (to 0.1 %), and holds the biquad's kT/C with 50 fF units at
       27 C between 90 and 105 uVrms (the model gives 99.1). The model bench reads 98.2 uVrms
       at tt and 116.1 at ff_hot with the kit's unit capacitance at each corner.
   * - S1
     - The wake-up bench took every figure from the clock phase that gives the OTAs the most
       time. With EN just before a CLK edge READY comes 200 ns earlier, when an 80 ns settling
       tail is six times larger.
     - risks wake_bias, wake_ota
     - The wakeup bench runs two tested macros, with EN 10 ns after and 10 ns before a CLK
       edge. wake_ns comes from the later READY, bias_error_pct and ota_error_mv from the
       earlier one, 1 ns before its PRESET starts to fall.
     - wake_time, wake_bias, wake_ota.
   * - S2
     - Offset with mismatch was checked at tt only. A corner with a larger systematic offset
       passes its nominal row and misses the 30 mV limit once the tt spread is added.
     - risks offset_mismatch
     - A row of the project's own (offset_sigma) takes the sigma of the 30 tt samples, and a
       goal holds the worst nominal offset over the corners plus three of those sigmas to 30 mV.
     - offset_sigma and the goal offset_worst_corner_3sigma_mv. 300 samples at ff_hot, outside
       CI, read 14.1 mV in all with the resized OTAs and the bank extracted, 15.9 mV inside the
       limit (doc/corners.rst); before the resize they read a sigma 25 % above the tt figure.
   * - S3
     - No bench puts the extracted OTA into the macro, so the wake-up rows can pass on the
       schematic while the drawn OTA is slower.
     - risks wake_ota
     - The OTA is drawn (layout/ota.py), and its layout key in signoff/coobiq.toml makes every
       macro bench simulate both OTAs from the extraction. A missing layout fails the run.
     - Every row of signoff/coobiq.toml at every corner and under mismatch in the sign-off run.


Two further risks were raised without a failing case. The stack from VDD through the tail to
the input pair leaves about 50 mV at ss_cold, so no power-down switch sits in it, and the
opcheck bench holds every OTA device to 50 mV of saturation margin at every corner (rows
ota_saturation and ota_swing_saturation in signoff/opcheck.toml). Long-channel devices leak
more than short ones in this process, so every supply path in power-down crosses a
short-channel off device, which the powerdown bench checks at ff_hot.

Review of the first build
-------------------------

The first build, with the whole macro on the schematic, was read again with its netlists, the
waveforms of a clean-clone CI run and short runs of its own decks. Findings V1 to V8 come from
that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - V1
     - With the output at 0.25 V, xm6 left saturation at ss_hot (-1.5 mV of margin) and came
       within 3.0 mV of it at ff_hot. The sizer had sized it at signal ground only.
     - The sizer holds every device in saturation at 0.25, 0.30, 0.45 and 0.65 V output at
       every corner, as ranges, with the kit's vdss (V7). xm6 is wider at a lower overdrive,
       the mirror is wider, and the power-down switches drop less. The trade-off that is left
       is in doc/notes/ota-saturation-window.md.
     - Rows ota_saturation and ota_swing_saturation in signoff/opcheck.toml at the four
       corners, on the schematic. In the clean-clone CI
       run of 2026-12-25, ota_swing_saturation reads 89.9 mV at tt, 110.7 at ss_cold, 51.6 at
       ss_hot and 52.8 at ff_hot (xm6 at 0.25 V), and ota_saturation 63.6 mV at worst (ff_hot).
       The eight crossings read 51.5 mV at worst (doc/corners.rst).
   * - V2
     - The DC gain read +0.023 to +0.058 dB and the tones +0.025 to +0.053 dB above the
       z-domain response of the ratio set, while finite OTA gain predicts about -0.015 dB.
     - Not a circuit fault. The benches read VOUT where P2 falls, while the switch from C3 to
       V2 releases its channel charge onto the output, by an amount that depends on the output
       level (doc/notes/measure-output-sample-instant.md). VOUT is now read where P2E falls.
     - The excess block bench (benches/excess.sp, in signoff/crossings.toml) fitted the
       charge per clock at the four corners. The output edge read 0.036 to 0.067 dB of gain
       error at the P2 fall and the held charges agree with the finite-gain figure. A pytest
       checks that a dip after the early edge does not move the offset reading. With the output read
       where P2E falls, the same CI run reads dc_gain -0.014 to -0.019 dB over the corners
       (-0.030 dB under mismatch), and THD at tt improves from -63.1 to -88.8 dBc, because the
       dip was level-dependent. The model does not model the released charge, because the
       output is read before it arrives. What is left is the finite gain, which the model
       predicts: -0.014 to -0.018 dB of DC gain over the corners, and its gain at 50 kHz
       agrees with the transistors to within 0.001 dB at the four corners. Since READY comes
       400 ns earlier, the dcgain bench reads -0.019 to -0.024 dB, because its two 2 us
       windows now fall where the filter's ringing (pole radius 0.917 a period, 2.3 us time
       constant) still leaves up to 0.45 mV of a 200 mV step. The model, stepped through the
       bench's own timing, reads -0.022 dB at tt against the bench's -0.020 dB.
   * - V3
     - The OTA's DC gain was 56 to 58 dB against the plan's 70 dB.
     - Not reached, because the sg13_lv NMOS devices limit both stages
       (doc/notes/ota-dc-gain.md). The resize for V1 lowers the gain at 0.45 V by 0.7 to
       1.0 dB (55.1 to 57.4 dB) and raises it by 3 dB at a 0.25 V output at the hot corners.
       Finite gain lowers the DC gain by about 1.2/A2, -0.014 to -0.019 dB, so none of the
       V2 excess came from it.
     - Open-loop AC runs of the OTA alone at the four corners, and the dcgain row, whose
       figures are those of the finite gain alone once VOUT is read ahead of the P2 edge.
   * - V4
     - With the OTA extracted, the device-current probes of the wakeup bench and the vds and
       vdss probes of opcheck would void their runs.
     - The wakeup bench takes the tail and second-stage currents from the drops across xm9 and
       xm10 (nets ns and nd, labelled in the layout). opcheck and the two saturation rows moved
       to signoff/opcheck.toml, which lists the OTA without a layout, because a
       capacitance-only extraction moves no DC operating point.
     - wakeup at the four corners with both OTAs extracted, in the sign-off run. In the
       clean-clone CI run of 2026-12-25 with the 400 ns wake-up, wake_time reads 390.3 to
       390.7 ns, wake_bias 0.143 % at worst and wake_ota 0.537 mV at worst (ss_hot). opcheck
       passes in its own configuration.
   * - V5
     - A command bench that reaches the macro through the parent netlists would load the
       schematic OTA beside the extracted one.
     - circuits/biquad.spice and circuits/coobiq.spice include nothing. The plain decks
       include the leaf cells, where signoff strips them. The model bench expands every
       include of each deck that it writes and stops unless each cell that it lists (bias, ota,
       tgate, clkgen) is defined exactly once, in the netlist that signoff hands it.
     - The model bench at the four corners in the sign-off run, with the OTA's layout key.
       pytest checks that the parents include nothing, and that a deck whose parent brings its
       own OTA, or which takes a cell from another file, fails.
   * - V6
     - The planted power-down fault patched circuits/ota.spice, which no macro bench reads once
       the OTA is extracted.
     - The fault now ties the second OTA's enable to VDD in circuits/biquad.spice, which stays
       a schematic.
     - The faults check of signoff/coobiq.toml. On a patched copy, powerdown read 101.3 uA at
       ff_hot against the 2 uA row (`signoff sim signoff/coobiq.toml powerdown --corner
       ff_hot`, schematic OTA).
   * - V7
     - The sizer's square-law saturation voltage read 14 to 33 mV pessimistic against the
       kit's vdss at xm6.
     - scripts/process_sweep.py records the kit's vdss on an overdrive and drain-voltage grid
       at every corner and length, and the sizer subtracts it.
     - pytest compares the recorded vdss with one-device ngspice operating points, and opcheck
       judges the margins at every corner.
   * - V8
     - The wakeup bench's two EN times bracket the worst phase only while the first
       synchroniser stage samples on the rising CLK edge.
     - The first stage stays on the rising edge and the second samples on the falling edge,
       so READY rises on the first gated-clock edge, 200 to 400 ns after EN. The bench writes
       both EN times from the sampled rising edge (10 ns after it for macro a, 10 ns before it
       for macro b), so they move with it. Bias and OTA settling are read at the new earliest
       READY, about 210 ns after EN, on the extracted OTA (doc/notes/wake-up-500ns.md).
     - wakeup at the four corners in the sign-off run: READY 390.3 to 390.7 ns after EN at
       the latest phase and 210.1 to 210.7 ns at the earliest, errors at the earliest READY at
       most 0.143 % and 0.537 mV (ss_hot). At the eight crossings 390.1 to 390.6 ns, 0.13 % and
       0.44 mV (doc/corners.rst).

Review of the second build
--------------------------

The second build, with both OTAs drawn and extracted in every macro bench, the model, the
sequencer through the stock flow and the generated datasheet, was read again with its netlists,
the waveforms of a clean-clone CI run, the drawn OTA's LVS report and extraction, and short runs
of its own decks. Findings W1 to W8 come from that reading. The figures below come from the
clean-clone CI run of 2026-12-26 (`make test` through .ci/run) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - W1
     - With the input at signal ground, VOUT's first samples after READY read -15.8 to -17.3
       mV and took about 4.2 us to come within 2 mV, because C2 sampled V1 at VREF in the
       preset's phase 2 and carried C2 (VREF - VSG) into CB.
     - C2 samples a1, behind the series gate, which the preset ties to VSG. The preset
       switches open from a delayed PRESET (45 kOhm, 250 fF and three inverters), after the
       preset's last P2E, and the unity-gain switch opens before the series gate closes. The
       OTA-side plates of C1, C3 and C4 are held at VREF in preset. The model reads from the
       netlist what each capacitor samples in preset and starts from that state
       (doc/notes/preset-start.md).
     - Row preset_start (offset bench, V1 and V2 against VSG one period after READY, at most
       1 mV): 0.24 mV at tt, 0.03 at ss_cold, 0.26 at ss_hot and 0.38 at ff_hot, against
       16.6 mV at tt before the fix (`signoff sim signoff/coobiq.toml offset --corner tt` on
       the earlier circuit). pytest shows that the model predicts 3/28 of 150 mV
       with C2 on V1 and no step with C2 on a1. The model bench prints the largest difference
       between the model's and the transistors' output over the first 2 us after READY of its
       50 kHz tone: 1.14 mV at tt, 0.25 at ss_cold, 0.80 at ss_hot and 2.68 at ff_hot, which
       is the OTA offset building up (-4.1 mV at ff_hot), which the model does not hold.
   * - W2
     - With EN 130 ns after the sampled CLK edge, the wakeup deck stopped at tt with
       "timestep too small" at node iref, at the enable instant.
     - The fixture draws IREF from a model of the reference mirror (10 uA, 20 MOhm, 0.2 pF on
       the pin). The wakeup deck integrates with gear, because with the trapezoidal rule and
       1 ns steps the clock-gate latch of the macro enabled before the sampled edge lost its
       state at tt once the clock generator's input delay was added
       (doc/notes/wakeup-enable-phase.md).
     - `make wake-sweep` (outside CI): EN stepped across one period in eight steps of 25 ns at
       tt, ss_cold and ss_hot. All 24 steps ran, READY 220.4 to 395.7 ns after EN, errors at
       most 0.029 % and 0.033 mV (doc/corners.rst). The sign-off wakeup bench keeps its two
       extreme phases: READY 390.2 to 390.7 ns at the latest and 210.3 to 210.7 ns at the
       earliest.
   * - W3
     - VOUT's valid window was stated only as "until P2E falls", an internal node. It is
       already 1.0 to 2.6 mV off 2 ns after that.
     - A window bench and two rows of the project's own. The window in which VOUT stays within
       0.25 mV of its held value (read where P2E starts to fall) ended 0.19 ns after the CLK
       rise at tt, because the P2V switches kick V2 through C3 within P2E's own edge. The
       clock generator now delays CK by about 4 ns (45 kOhm, 120 fF), which moves the whole
       window later against the CLK pin (doc/notes/output-window.md).
     - Rows output_window (length at least 40 ns) and output_window_end (end at least 1 ns
       after the CLK rise), at 0.25 and 0.65 V: 63.5 ns and 4.6 ns at tt, 50.3 and 7.7 at
       ss_cold, 48.1 and 6.9 at ss_hot, 63.5 and 3.3 at ff_hot. The window starts 40 to 59 ns
       after the CLK fall. The README's port table and the datasheet give it in CLK terms.
   * - W4
     - Supply and reference rejection were not characterised: 46.6 dB from VDD at 20 kHz and
       35.7 dB near the clock, and VREF reaches VOUT like OTA input noise.
     - A rejection bench (benches/rejection.sp, coobiq/rejection.py) with 10 mV on VDD at
       25 kHz and at 5.05 MHz, 2 mV on VREF at 100 kHz and on VSG at 75 kHz, at tt, ss_cold
       and ss_hot. The VDD rows hold half an LSB of a 12-bit ADC over 0.4 V from 10 mV of
       ripple (46.2 dB). The VREF and VSG rows hold the charge equations' transfer within 0.4
       dB. The near-clock row cannot be met by a single-ended design and stands in
       signoff/pending (doc/notes/supply-reference-rejection.md).
     - Rows psrr_vdd, psrr_vdd_clock, rejection_vref and rejection_vsg: in band 46.9, 47.1
       and 46.6 dB; near the clock 32.1, 33.1 and 28.7 dB (missed, listed); VREF -5.75 to
       -5.71 dB; VSG 3.48 to 3.50 dB (tt, ss_cold, ss_hot). The datasheet gives the ripple and
       noise that VREF and VSG may carry.
   * - W5
     - The input's switched resistance against the 5 kOhm source lowers the gain referred to
       the source, which the datasheet did not say.
     - dcgain also prints the gain over the source step and the input's equivalent resistance
       from the pin's drop. The datasheet gives both and the charge that C1 takes a period.
     - dcgain: -0.079 to -0.091 dB from the source against -0.018 to -0.027 dB at the pin,
       654 to 815 kOhm over the four corners.
   * - W6
     - VOUT sat at VDD in power-down and undershot to 0.175 V after EN, which the datasheet
       did not say.
     - The wakeup bench prints VOUT just before EN and its range from EN to READY, and the
       datasheet gives both. VOUT is not parked at VSG in power-down.
     - wakeup: VOUT at VDD in power-down (1.08 to 1.32 V), 0.133 to 0.157 V at its lowest
       between EN and READY over the four corners (0.133 V at ff_hot).
   * - W7
     - The kit deck's LU.b flags only an N+ area that touches no grown tie, so an area
       partly beyond 20 um passes, and no check of the project's own stood in.
     - layout/latchup.py subtracts the ties grown by 20 um from every N+ area outside NWell
       in each drawn cell of the signed-off configurations, and prints the worst distance.
       `make test` runs it. The pending row kit_lu_b_partial starts with 'tool:'.
     - The drawn OTA: 18.50 um at worst. pytest draws a copy of layout/ota.py patched by
       tests/faults/ota_ptap_far.patch (the upper ptap row 5 um higher), which the script
       fails at 21.46 um while the area still touches the grown tie, so the kit deck passes it.
   * - W8
     - signoff labels every row of the macro's configuration "met on the schematic" although
       it simulates the OTA from its extraction, and the datasheet kept a hand-written table
       of sources by bench.
     - The datasheet reads each bench's cells.spice in the run folder, where signoff heads an
       extracted cell "extracted by Magic", holds the schematic cells against their files,
       and fails where a netlist and the configuration's layout keys disagree. The pending row
       tool_source_label starts with 'tool:'.
     - pytest on small run folders: a response netlist that holds only the OTA's schematic
       fails, and so do a model run on the schematic OTA and a second drawn cell without
       its extraction. `make datasheet` on the CI run's folder.

Review of the repairs, and of the OTA and ADC-drive plan
--------------------------------------------------------

The repairs of the second build were read again with a run of their own decks that carried an
ADC's sampling load on VOUT (W9 to W12), and the plan for the ADC's load, the split sizing of the
two OTAs and the sign-off run's cost was then reviewed by hand calculation before any design work
(Y1 to Y5). The figures below come from the clean-clone CI run at 94e47c5 on
2026-12-26 (`make test` through .ci/run, empty HOME) unless a row names another run; W10's come
from the run at a647290, before the resize.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - W9
     - A 1 pF sampling capacitor reset to 0 V on VOUT reached the filter's state: the ADC read
       0.8 to 1.9 mV off the unloaded VOUT and the held output moved by up to 1.35 mV.
     - The ADC load bench (benches/adc_load.sp, doc/notes/adc-load.md) runs two cores from one
       gate-level sequencer, one of them loaded by a kit transmission gate (8 and 16 um at
       0.13 um) and a 1 pF capacitor reset to 0 V that tracks from 20 ns after the CLK fall to
       1.5 ns before its rise, with the input 0.2 V above VSG, at reltol 1e-4 for 8 us. Two
       rows of the project's own hold the read error and the settled held shift to half an LSB
       of 12 bits over 0.4 V (48.8 uV) at every corner. They miss and stand in signoff/pending,
       waiting for OTA2 resized for this load and a hold edge placed against P2V.
     - Rows adc_read_error and adc_held_shift with the resized OTAs: read error +66.5 uV at tt,
       -12.0 at ss_cold, -108.7 at ss_hot and -79.8 at ff_hot; held shift -161.0, -79.8, -288.6
       and -304.0 uV (before the resize +142.8, +47.9, -150.2 and -229.5, and -283.8, +62.3,
       -512.9 and -616.3 uV). Both rows stay in signoff/pending with three recorded resizes of
       both OTAs (doc/notes/adc-load.md). `make adc-sweep` (outside CI, six of its 54 points at
       tt on the resized OTAs) meets both rows with the hold edge 20 ns before the CLK rise or
       11 ns after it (doc/adc_sweep.csv).
   * - W10
     - The sign-off run had grown to 198.5 CPU-minutes, against the 80 that leave room for the
       fully differential configuration on a two-core CI machine.
     - The filter's slow pole pair is fitted with the output rather than waited out, so the
       response, dcgain, offset, THD, settling, rejection and model records are cut to what
       their figures need; the window and wake-up records are shortened; the rejection bench
       runs at reltol 3e-4; the planted short-array fault is checked on the short response
       bench. Every figure was held to tolerances fixed before the first change
       (doc/notes/simulation-cost.md).
     - The CI run: 122.2 CPU-minutes and 22.7 minutes of wall time on eight cores, with the
       ADC load bench's 16 CPU-minutes in it. The 80 and the 110 CPU-minutes are both missed;
       the note gives each bench's cost, the largest movement of every figure against its
       tolerance, and the step-control settings that were tried and why none was kept.
   * - W11
     - The crossings table and the 300-sample offset run predate the preset, clock-generator
       and fixture changes.
     - Rerun both on the resized OTAs, outside CI.
     - Run (doc/corners.rst). `make crossings` with the kept OTA sizing extracted and the
       schematic arrays, the configuration signed off, holds every row at all eight crossings
       (the response and dcgain at ff_hot_wcs from reruns at reltol 1e-4, whose records the fit
       refused at 1e-3), the second OTA's phase margin lowest at 60.5 deg (ss_hot_bcs) and the
       noise at 155.0 to 188.1 uVrms. With the drawn bank extracted as well, every row held too
       (57.3 deg there). The first resized sizing A1 had read 54.95 deg at ss_hot_bcs, which
       raised the sizer's range to 62 deg. `make offset-300` at ff_hot, run with both OTAs and
       the drawn bank extracted, reads a sigma of 4.01 mV and 14.1 mV of mean magnitude plus
       3 sigma against 30 mV.
   * - W12
     - An ADC that connects to VOUT 2.8 ns before P1V falls puts its charge into the second
       integrator and moved the settled output by 148 mV.
     - The ADC sweep steps the track start from the CLK fall, and the datasheet gives the
       earliest start. The bench's default start of 20 ns keeps about 12 ns to P1V at the slow
       corners.
     - `make adc-sweep` at tt: on the resized OTAs starts 5, 10 and 20 ns after the CLK fall
       hold the held shift within 11 uV of each other. Before the resize, starts at 0 and 2.5 ns
       moved the held output by -110 and -160 mV at tt, and a start at 5 ns by -145 mV at
       ss_hot; those were not rerun (doc/notes/adc-load.md).
   * - Y1
     - In phase 2 C3 joins V2 to n1, so the ADC's dip of V2 kicks OTA1's virtual ground, and
       what is left at n1 when P2V falls moves the held output by 3.2 times that residual.
     - The ADC bench prints n1 where P2V falls, loaded against unloaded. OTA1's bandwidth is
       to be derived from this cascade when the OTAs are resized.
     - OTA1's bandwidth range comes from this cascade (doc/notes/ota-ranges.md: 21.4 MHz for
       15.25 uV at n1, which binds the sizer). n1_residual_uv with the resized OTAs: -34.3 uV
       at tt, -17.8 at ss_cold, -49.3 at ss_hot and -63.4 at ff_hot (before: -41.0, -13.6,
       -76.9 and -129.9), where most of what is left comes from the ADC switch's release
       (Y2), not from the dip.
   * - Y2
     - The ADC's own switch releases its charge onto VOUT 5.5 to 9.5 ns before P2V falls, so
       part of it reaches the filter's state; the earlier decks used an ideal switch.
     - The bench's front end is a kit transmission gate with its real injection, and the sweep
       steps the track end across P2V's fall.
     - The bench reads the opening 6.5 (ff_hot) to 9.8 ns (ss_cold) before P2V and a pedestal
       of 3.4 to 3.9 mV on the capacitor. On the resized OTAs the switch's release kicks VOUT by
       2.5 mV and 160 to 320 uV of it is left when P2V falls, which sets both ADC rows. At tt,
       with the fixture's static 1 pF on VOUT, the sweep reads -14.0 and -9.0 uV with the track
       ending 20 ns before the CLK rise, and +18.0 and -18.4 uV with it ending 11 ns after, both
       within the rows, so the datasheet places the hold edge there; ss_hot was not swept on the
       resized OTAs (doc/notes/adc-load.md).
   * - Y3
     - The simulation budgets contradicted each other, and the offset record could not simply
       shrink, because a mismatch sample moved by 0.3 mV between 6 to 8 us and 10 to 12 us.
     - The offset is read from a fit of the slow mode over 0.8 to 2.2 us, checked once against
       longer records.
     - The 30-sample band reads -13.81 to 11.28 mV (sigma 4.18 mV) against -13.77 to 11.24 mV
       (sigma 4.17) from 12 us records. Against the 12 us records of the first five mismatch
       samples the short fit reads within 0.05 mV for four of them and 0.20 mV off for the
       fifth, whose output still swings by 1 mV across the short window
       (doc/notes/simulation-cost.md).
   * - Y4
     - An ADC that kept sampling in power-down would draw 6.6 uA from VDD, against the 2 uA
       row.
     - The interface states that the ADC's switch stays open while EN is low; the powerdown
       bench carries the ADC's front end, idle, with the clock running.
     - Row powerdown_current at ff_hot: 1.08 uA with the idle front end, against 0.94 uA
       without it. The 6.6 uA is an estimate, C (VOUT - reset level) fclk, and was not
       simulated.
   * - Y5
     - The ADC recovery estimate ignored slew.
     - coobiq/ota_ranges.py derives the sizer's bandwidth and slew ranges together: the output
       OTA slews the 0.241 V dip at slew_min and settles to 48.8 uV within the 78.5 ns track,
       t_slew + tau ln(SR tau / 48.8 uV) = 78.5 ns, and the second stage carries at least
       slew_min times the ADC's load and Cc.
     - At 20 V/us the dip slews in 12.0 ns and tau may be 8.19 ns, 19.6 MHz at the output OTA's
       hold feedback factor; the first OTA's residual at n1 asks for 21.4 MHz, which binds
       (doc/notes/ota-ranges.md). pytest holds the equation to the track and its failure when
       slewing alone takes the track (tests/test_ota_ranges.py). The resized OTAs recover the
       dip well inside the track, and what misses the ADC rows is the ADC switch's own release,
       which the single-pole estimate does not see (doc/notes/adc-load.md).
   * - Issue 25
     - EN high during VDD's ramp gives an unsettled READY; hold-edge figures carry the fixture's
       static 1 pF on VOUT, without which the read error misses at tt.
     - Both port tables' EN rows and VOUT's drive say so.
     - tests/test_datasheet.py
