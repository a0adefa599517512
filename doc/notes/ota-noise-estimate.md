# OTA noise estimate for the sizer

coobiq/ota_noise.py estimates the OTA's input-referred noise density and its open-loop gain from the sizer's own corner figures, and maps both through the filter model's noise equations to the figures of the noise_stretch row. It is meant to become a range of the sizer, so it takes only what `sizer.corner_figures()` returns, the device widths and lengths, and two noise coefficients a device type from the process file.

## Kit coefficients

`make process` (scripts/process_sweep.py) now also runs an ngspice `.noise` on one device a type and corner, 10 um wide, at the length and current density of the OTA's pair (pmos, 1 um, 0.5 uA/um) and mirror (nmos, 2 um, 1.5 uA/um), with |VDS| 0.3 V. The gate voltage is found by a DC sweep for that current, and the drain current is read through a current-controlled source, so the run's input-referred density is the gate noise with the gate held by a source. The density is fitted from 10 Hz to 10 MHz by least squares on its logarithm as

S_vg(f) = S_white + K / (W L f^af)

with W L in um². The exponent af comes out at 1.0000 (within 1e-5) for both types at every corner, and the fit stays within 2 % of the density below 100 kHz, so the file keeps a plain 1/f. The script stops if the exponent moves by more than 0.02 or the fit misses by more than 2 %. The thermal factor is gamma = S_white gm / (4 k T). It includes the part of PSP's induced gate noise (its igig source) that reaches the drain with the gate held, because the pair's gates are held by sources in the model bench as well. For the pmos the channel source alone gives 1.07 and igig adds 0.31 (tt, one-off run of the same deck with per-source output).

| Corner | K nmos, V² um² | K pmos, V² um² | gamma nmos | gamma pmos |
|---|---|---|---|---|
| tt | 2.48e-10 | 5.99e-10 | 0.746 | 1.376 |
| ss_cold | 2.17e-10 | 5.34e-10 | 0.740 | 1.377 |
| ss_hot | 3.59e-10 | 8.31e-10 | 0.764 | 1.385 |
| ff_hot | 3.07e-10 | 7.17e-10 | 0.762 | 1.382 |

K depends on bias and length in PSP. A one-off sweep at tt outside the script (not committed) read K from 1.9 to 2.6e-10 V² um² for the nmos and 6.0 to 9.7e-10 for the pmos over 0.5 to 2 uA/um and 1 to 2 um, so a sizing that moves the pair's current density far from 0.5 uA/um carries that error in its flicker term.

## OTA equations

The OTA of circuits/ota.spice is solved as a nodal network at each frequency, with five nodes: the mirror node n1, the first-stage output n2, the Rz/Cc midpoint nz, OUT and VBP.

| Element | Value from corner_figures |
|---|---|
| Mirror diode xm3 at n1, copied into n2 by xm4 | gm3, c_mirror |
| First-stage output conductance and capacitance at n2 | gm1 / gain1, c1 |
| Nulling resistor n2 to nz, Miller capacitor nz to OUT | rz, cc |
| Second-stage transconductance from n2 into OUT | gm6_effective |
| Output conductance and capacitance at OUT | gm6_effective / gain2, c_output plus the 1 pF bench load |
| Bias master diode at VBP, driving xm7 into OUT and xm5 half into n1 and half into n2 | gm8, c_bias, gm7, gm5 |

The input drives gm1/2 into n1 and out of n2. The open-loop gain A(f) is OUT over the input, gain1 gain2 at DC. Between the nulling zero and the output pole it levels off at gm1 (Rz - 1/gm6_effective), which the synthetic case of tests/test_ota_noise.py holds within 5 %. With today's sizing the poles lie too close above the zero for a flat plateau: gm1 (Rz - 1/gm6) is 0.77 at tt and |A| at 100 MHz is 0.60 (0.50 simulated).

The noise sources are each device's drain current noise 4 k T gamma gm + gm² K / (W L f), injected at its drain node, and 4 k T / Rz across the resistor. xm6's is divided by its source degeneration through xm10, like its gm. The tail's noise is common-mode and reaches the output only through the mirror's pole, and xm8's reaches it through VBP into xm7 and xm5. The pair's own noise, 2 (4 k T gamma / gm1 + K / (W1 L1 f)), is already at the input. Every other term is referred to the input by |H(f) / A(f)|², where H is OUT for a unit current at its node, so the mirror's flicker is referred by (gm3/gm1)² at low frequency without a separate rule.

The corner figures gained the keys gm5, gm7, gm8, degeneration, c_mirror, c_output, c_bias and temperature. Every earlier key keeps its value.

## Mapping to the filter

`FilterNoise` is built once per corner. It runs FilterModel's own matrices with a reference OTA (its DC gain, GBW and input capacitance), and stores the noise gain of each integrator and of the output OTA in hold on the model's frequency grid, the kT/C figure, and the index and weight of the log-frequency interpolation for every image of the clock that lies inside the OTA's frequency grid (up to 1 GHz, 800 401 points at 2001 rows). A call takes the density and the complex gain on that grid, forms |beta A / (1 + beta A)|² for the three feedback factors, sums the images row by row and weights the rows. It returns the first integrator's OTA, the second integrator's OTA, the output OTA in hold and kT/C in Vrms, input-referred as the model gives them.

With the same OTA the split reproduces `FilterModel.noise()` to 1e-6 (pytest, at 2001 and at 401 rows). On the model bench's own OTA at tt it gives 198.869 uVrms against the bench's 198.869. The default of 401 rows differs from 2001 rows by 4e-5 of the OTA figure at tt.

| Step, tt, load average 6.5 on the 8 cores | Time |
|---|---|
| `ota_noise()`, 161 frequencies | 1.5 ms |
| `FilterNoise` call, 401 rows (default) | 10 ms |
| `FilterNoise` call, 2001 rows | 48 ms |
| `FilterNoise` preparation, 401 rows, once per corner | 0.04 s |

The reference OTA moves the figures little. At tt, halving or doubling the DC gain moved the OTA figure by 0.1 % at most, halving the GBW by 0.01 %, and 100 fF more input capacitance by -1.2 %.

## Comparison with simulation

The model bench ran on the schematic OTA, which is the sizer's seed-1 sizing (`python3 -m coobiq.sizer --seed 1` gives the widths, Cc 1111.7 fF and Rz 4604 Ohm of circuits/ota.spice), on 2026-12-26:

    signoff sim signoff/coobiq.toml model --corner tt --samples 0 --schematic -j 1 --out /tmp/noise-model-tt
    signoff sim signoff/coobiq.toml model --corner ff_hot --samples 0 --schematic -j 1 --out /tmp/noise-model-ff_hot

The bench read 198.9 uVrms of OTA noise and 98.2 of kT/C at tt, and 206.1 and 116.1 at ff_hot. The 216.6 uVrms of doc/notes/noise-stretch.md was made before the model's integration grid changed. `python3 scripts/ota_noise_compare.py /tmp/noise-model-C/spec/model/C` built the estimate from build/sizer/ota_sizing.json with the bench's reference OTA and unit capacitor, and reran the bench's OTA deck with a noise summary per source to split the simulated density by device.

| Filter-level OTA noise, uVrms | tt estimate | tt simulated | ratio | ff_hot estimate | ff_hot simulated | ratio |
|---|---|---|---|---|---|---|
| First integrator's OTA | 147.0 | 151.9 | 0.97 | 152.4 | 158.4 | 0.96 |
| Second integrator's OTA | 65.1 | 68.0 | 0.96 | 67.0 | 70.2 | 0.95 |
| Output OTA in hold | 102.5 | 108.9 | 0.94 | 105.3 | 111.7 | 0.94 |
| OTA total | 190.6 | 198.9 | 0.96 | 197.0 | 206.1 | 0.96 |
| OTA total, estimated density with the simulated gain | 180.1 | 198.9 | 0.91 | 185.2 | 206.1 | 0.90 |

Each term below is put through the filter with the simulated gain, for the estimate and for the simulation alike, so that only the densities differ. The simulated white noise is the channel noise, the induced gate noise and the rest (gate resistance, junctions) of each device.

| Term, uVrms | tt flicker est / sim | tt white est / sim | ff_hot flicker est / sim | ff_hot white est / sim |
|---|---|---|---|---|
| Pair xm1, xm2 | 78.5 / 77.6 | 94.0 / 104.0 | 85.8 / 85.2 | 96.4 / 105.1 |
| Mirror xm3, xm4 | 51.2 / 53.0 | 66.9 / 73.2 | 50.5 / 55.1 | 63.9 / 71.5 |
| Nulling resistor | | 69.1 / 79.8 | | 66.7 / 77.9 |
| xm7 | 2.9 / 3.9 | 49.1 / 59.0 | 3.4 / 4.6 | 53.4 / 65.4 |
| xm6 | 3.5 / 4.0 | 41.6 / 48.7 | 3.8 / 4.3 | 43.4 / 52.4 |
| xm8 (bias cell) | 3.7 / 3.5 | 26.6 / 33.7 | 5.1 / 4.4 | 35.8 / 42.8 |
| xm5 | 1.4 / 2.7 | 25.8 / 31.0 | 1.3 / 3.3 | 21.6 / 28.8 |
| Switches xm9, xm10 and the bias link | 0 / 0.1 | 0 / 12.9 | 0 / 0.1 | 0 / 13.9 |

| Corner | Frequency | Density est / sim, nV/rtHz | abs(A) est / sim | Phase of A est / sim, deg |
|---|---|---|---|---|
| tt | 1 kHz | 254.8 / 255.6 | 838 / 678 | -2 / -2 |
| tt | 100 kHz | 31.0 / 31.8 | 269 / 229 | -71 / -70 |
| tt | 10 MHz | 18.6 / 20.1 | 2.92 / 2.49 | -83 / -85 |
| tt | 100 MHz | 25.6 / 29.0 | 0.596 / 0.497 | -94 / -113 |
| tt | 500 MHz | 55.4 / 68.5 | 0.040 / 0.032 | -169 / -236 |
| ff_hot | 1 kHz | 271.0 / 276.0 | 608 / 566 | -1 / -1 |
| ff_hot | 100 kHz | 34.2 / 35.6 | 249 / 216 | -66 / -68 |
| ff_hot | 10 MHz | 22.2 / 24.0 | 2.76 / 2.35 | -88 / -91 |
| ff_hot | 100 MHz | 36.2 / 42.5 | 0.368 / 0.310 | -108 / -130 |
| ff_hot | 500 MHz | 85.4 / 107.5 | 0.025 / 0.020 | -166 / -238 |

The flicker terms of the pair and the mirror agree within 4 % at tt and 9 % at ff_hot. Every white term is 8 to 25 % low in amplitude, and the gain is 17 to 26 % high from 10 MHz up. Both come mostly from gm1. The sizer's square law gives 12 % more gm1 at tt and 13 % more at ff_hot than the slope of the kit's own overdrive table at the pair's current density (7 and 4 % for gm3, 9 and 6 % for gm6), and a high gm1 lowers every input-referred term and raises the gain. The switches xm9 and xm10 and the bias cell's link resistor are not modelled (13 to 14 uVrms), and the estimate lacks the extra phase lag that the simulation shows above 100 MHz (19 to 22 degrees at 100 MHz), which points at poles the nodal model leaves out, such as xm6's gate-drain capacitance and the tail node. In the total the two errors partly cancel: the estimate's higher gain holds more of its lower density, and the OTA figure comes out at 0.96 of the bench at both corners. The estimate should therefore be read with its own gain, as the sizer will use it, and a budget set on it should allow for the 4 % it reads low.

The test `test_estimate_for_todays_sizing_matches_the_bench` rebuilds the corner figures from circuits/ota.spice and holds the ratio within 0.01 of the bench case (tests/cases/ota_noise_bench.toml). ss_cold and ss_hot were not compared.

The figures above are for the earlier sizing (Cc 1.11 pF, Rz 4.6 kOhm, tail 25 uA). The sizing that the noise range gave (Cc 2.31 pF, Rz 1.69 kOhm, tail 50 uA, second stage 110 uA, doc/notes/ota-ranges.md) was compared the same way on the schematic OTA (`signoff sim signoff/coobiq.toml model --corner C --samples 0 --schematic -j 1 --out /tmp/noise-model-C`, 2026-12-26), and the case file now holds its figures.

| OTA noise through the filter, uVrms | tt est / sim | ratio | ff_hot est / sim | ratio |
|---|---|---|---|---|
| First integrator | 99.8 / 103.8 | 0.96 | 107.1 / 111.8 | 0.96 |
| Second integrator | 43.4 / 45.5 | 0.95 | 46.4 / 48.8 | 0.95 |
| Output OTA in hold | 72.5 / 77.1 | 0.94 | 78.5 / 83.3 | 0.94 |
| Total | 130.8 / 137.1 | 0.95 | 140.7 / 147.7 | 0.95 |

The sizer divides its estimate by 0.96 before holding it to the range, so with 0.95 here it reads about 1 % low against the bench.

## Use in the sizer

Once per corner, before the evolution:

    prepared = ota_noise.prepare_corner(proc, corner, input_cap_f)

where input_cap_f is the OTA's input capacitance (the bench read 105 fF at tt and 104 fF at ff_hot), and dc_gain and gbw_hz may be given as well. For each trial and corner, after `corner_figures()`:

    estimate = ota_noise.corner_ota_noise(figures, widths, lengths, proc, corner)
    split = ota_noise.filter_noise(estimate.density_v2, estimate.open_loop, prepared)

split.ota_vrms, split.ktc_vrms and split.total_vrms are the row's figures, and split.first_vrms, split.second_vrms and split.hold_vrms its parts. The kT/C figure depends on the unit capacitor and the temperature, and by 0.1 % on the reference OTA.
