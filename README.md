# Coobiq

Coobiq is a switched-capacitor second-order Butterworth low-pass filter with a 100 kHz corner,
built as a hard macro on IHP SG13G2 with sg13_lv devices only. It sits in front of the telemetry
ADC of a power manager as its anti-alias filter. It runs from 1.08 to 1.32 V over -20 to 105 C
with a 5 MHz clock, and the power manager powers it down between sample bursts.

```
                 EN ─┐          CLK ─┐
                     v               v
            ┌──────────────────────────────┐
            │ sequencer (sg13g2_stdcell)   │── READY
            │ sync ─> bias_en, clk_en      │
            │ gated clock ─> preset count  │
            └──┬──────────┬────────────┬───┘
        bias_en│    clk_en│gclk  preset│
               v          v            v
   IREF ─> ┌──────┐  ┌────────┐   (series gates,
           │ bias │  │ clkgen │    preset switches)
           └──┬───┘  └───┬────┘        │
          VBP │   p1 p1e p2 p2e        │
              v          v             v
        ┌──────────────────────────────────────────┐
  VIN ─>│ C1 ─> OTA1 (CA) ──V1──> C2 ─> OTA2 (CB) ─┼─> VOUT
        │        ^   ^                   │         │
        │        │   └── C4 (damping)    │         │
        │        └────── C3 (feedback) <─┘         │
        │ biquad: VSG 0.45 V signal ground,        │
        │         VREF 0.30 V OTA input reference  │
        └──────────────────────────────────────────┘
```

The biquad is a parasitic-insensitive two-integrator loop with LDI integrators and bottom-plate
sampling. Every capacitor is a separate cap_cmim unit instance (CA 32, CB 28, C1 = C3 = 5, C2 3,
C4 6 units), so the DC gain is C1/C3 and the corner follows capacitor ratios and the clock.
Level-shifting switches let the OTAs work with their PMOS inputs at 0.30 V while the signal sits
around 0.45 V. The two OTAs are Miller-compensated two-stage amplifiers whose device sizes come
from a differential-evolution sizer (coobiq/sizer.py), which works from the kit's own saturation
voltages. The OTA is drawn (layout/ota.py), and every macro bench simulates both OTAs from the
extraction of that drawing. The bias cell's master device, the switches, the capacitor arrays
and the clock generator are still schematics. On enable the sequencer releases the bias
and the clock generator, holds both integrators in their common-mode preset for two counted
clocks of the gated clock, and then raises READY.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| CLK | input | rail to rail | 5 MHz clock, 50 % duty |
| EN | input | rail to rail | high enables, low powers down and resets the sequencer, asynchronous to CLK |
| READY | output | rail to rail | high once preset has ended |
| IREF | input | about VDD - 0.55 V | 10 uA reference current drawn out of the pin, present in power-down |
| VSG | input | 0.45 V | signal ground |
| VREF | input | 0.30 V | OTA input reference |
| VIN | input | 0.25 to 0.65 V | signal, through the off-macro prefilter |
| VOUT | output | 0.25 to 0.65 V | filtered signal, valid at the end of each clock period until the early phase 2 (P2E) falls |

VOUT dips by 2 to 4 mV for about 3 ns after P2 falls, while the switch from C3 to the output
releases its channel charge, so the next stage must sample it before P2E falls. The benches read
it there (doc/notes/measure-output-sample-instant.md).

## Results

Every figure below comes from transistor-level simulation in ngspice, with both OTAs taken from
the capacitance-only extraction of their layout. The bias cell, the switches, the capacitor
arrays and the clock generator stay schematics, with junction areas and estimated wire loads
between the blocks, and the sequencer runs as kit standard cells or through d_cosim. The figures
are those of one run, `make test` in a clean clone (.ci/run) on 2026-12-25, at the corners tt,
ss_cold, ss_hot and ff_hot, with fixed-seed mismatch samples at tt. The saturation rows judge
the schematic OTA in signoff/opcheck.toml, and the phase margin of the drawn OTA alone is given
under "OTA layout".

| Row | Limit | tt | Worst over corners and samples | Status |
|---|---|---|---|---|
| Gain at 100 kHz | -3.0 dB within 0.4 dB | -3.002 dB | -3.012 dB (ff_hot), -3.026 dB (mismatch) | met |
| DC gain | 0 dB within 0.1 dB | -0.015 dB | -0.019 dB (ff_hot), -0.030 dB (mismatch) | met |
| THD, 40 kHz, 400 mVpp | at most -55 dBc, tt | -88.8 dBc | | met |
| Output offset, nominal devices | within 30 mV | -0.69 mV | -3.53 mV (ff_hot) | met |
| Output offset, mean magnitude plus 3 sigma, 30 samples | within 30 mV | -11.3 mV | | met at tt |
| Worst-corner offset plus the tt run's 3 sigma (project's own goal) | at most 30 mV | | 14.5 mV (ff_hot) | met |
| Enable to READY, worst clock phase | at most 1000 ns | 790 ns | 791 ns (ss_cold) | met |
| Bias current error at READY, earlier phase | at most 1 % | 0.0009 % | 0.056 % (ff_hot) | met |
| OTA output error at READY, earlier phase | at most 2 mV | 0.00003 mV | 0.004 mV (ff_hot) | met |
| Enabled supply current | at most 600 uA, tt | 228.6 uA | | met |
| Power-down current, clock running | at most 2 uA, ff_hot | | 0.90 uA (ff_hot) | met |
| Gain at 500 kHz | at most -25 dB | -27.93 dB | -27.93 dB (ss_cold) | met |
| Step settling from READY to 2 mV | at most 13 us, tt | 11.0 us | | met |
| Phase margin, OTA1 and OTA2 in the filter | at least 55 deg | 80.3, 75.2 deg | 73.2, 67.3 deg (ff_hot) | met |
| Worst switch time constant (project's own row) | at most 5 ns | 1.28 ns | 3.62 ns (ss_cold) | met |
| OTA saturation margin, output at 0.30 and 0.45 V (project's own row, schematic) | at least 50 mV | 140.7 mV | 63.6 mV (ff_hot) | met |
| OTA saturation margin, output at 0.25 and 0.65 V (project's own row, schematic) | at least 50 mV | 89.9 mV | 51.6 mV (ss_hot) | met |
| Wake-up, stretch | at most 500 ns | 790 ns | | missed |
| Input-referred noise, stretch | at most 200 uVrms | | | not measured, no model yet |

The wake-up errors are taken at the READY of the earlier clock phase, 1 ns before preset ends,
and the wake-up time at the later one. The bias currents are read as the drops across the
power-down switches xm9 and xm10, which carry the tail and second-stage currents, because the
extraction keeps the labelled nets but renumbers the devices.

The same rows hold at eight crossings of supply, temperature, skewed process and passives
(doc/corners.rst), and a 300-sample offset run at ff_hot reads 17.6 mV of mean magnitude plus 3
sigma (sigma 4.54 mV) on the schematic OTA.

Rows not met or not built yet are listed, with their reasons, in signoff/pending, which
`make test` prints at its end. The model, the sequencer's OpenROAD flow and the datasheet are
not built yet.

![Response to the 100 kHz and 500 kHz tones at tt](doc/plots/response_tt.png)

The plot comes from `make demo`: VIN is the input pin behind the 5 kOhm, 20 pF source, and the
dots are VOUT where the early phase 2 falls at the end of each clock period, where the next
stage samples it. Both OTAs are extracted.

## OTA layout

![The drawn OTA](doc/plots/ota_layout.png)

layout/ota.py places the kit's PCells and wires them with fixed coordinates (`make layout` writes
build/layout/ota.gds, `make layout-plot` the picture). The input pair is a common-centroid array
of four fingers each, ABBA over BAAB, with dummies and an ntap guard ring on the tail. The mirror
load is interdigitated in one row with dummies. The tail and second-stage current sources share
one 3.78 um unit finger (5 and 16 fingers), interleaved so that both centroids fall on the middle
of the row. The Miller capacitor and its zero resistor sit beside the second stage, away from the
input pair. Every port and the internal nets ns, nd, n1, n2, tail and nz are labelled on metal.
The cell measures 61.25 by 70.40 um (4312 um2).

`signoff run signoff/ota.toml` judges the drawn cell alone: the kit's DRC deck finds no error,
LVS matches, the extraction carries 119 fF of wiring capacitance, and the OTA in its preset
unity-gain loops with the preset load keeps 74.9 deg of phase margin at tt, 78.5 at ss_cold, 73.4
at ss_hot and 67.0 at ff_hot (benches/loop.sp, at least 55 deg), with SIGNOFF PASS. The DRC log
shows the latch-up rule LU.b and the wide-line spacing rules M1.e to M5.e run. The planted fault
tests/faults/ota_pair_well_open.patch leaves out the via from the pair's guard ring to the tail,
and LVS catches it. The OTA schematic had no wire loads of its own, so none was removed when the
extraction took its place. The bias cell's master device stays a schematic.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, Yosys, KLayout, Magic, netgen, GNU make, patch,
Python 3.11 with the packages in requirements.txt, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. Only a run whose last line reads
SIGNOFF PASS is signed off.

```
make demo    # the macro filtering the 100 kHz and 500 kHz tones at tt, figures and plot in build/demo
make test    # pytest, the whole sign-off run of every configuration, then signoff/pending and the CPU time per bench
```

`make test` is what CI runs (.ci/run). It signs off three configurations in turn:
signoff/coobiq.toml (the macro's rows), signoff/ota.toml (the drawn OTA alone) and
signoff/opcheck.toml (the schematic OTA's operating point). Other targets:

| Target | Does |
|---|---|
| `make process` | sweeps the kit models in ngspice and writes coobiq/sg13_lv_process.toml |
| `make size` | reruns the sizer that chose the OTA (seed 1) |
| `make logic-bench` | the sequencer's self-checking bench and reset test in Icarus |
| `make cpu-report` | CPU seconds per simulated microsecond of each bench run |
| `make layout`, `make layout-plot` | draws the OTA into build/layout/ota.gds, and its picture |
| `make crossings` | the crossing corners of doc/corners.rst, outside CI (`JOBS=3`) |
| `make offset-300` | 300 offset mismatch samples at ff_hot, outside CI |

## Simulation cost

The CPU times are ngspice's own analysis times from a clean-clone run of .ci/run with nothing
else on the machine, one thread per run (`make cpu-report`). The extraction runs every finger of
the drawn OTA as a device of its own (48 transistors per OTA against 9 in the schematic), so
with both OTAs extracted a macro costs 5.5 to 7.1 CPU seconds per simulated microsecond at about
325 time steps per 200 ns clock period (median response at tt 6.8 s/us, dcgain 7.1, offset 6.6,
thd 6.7 over 120 us, supply 5.5 with the gate-level sequencer, 4.1 in power-down), against 3.4
to 4.5 s/us with the schematic OTA before. The wakeup bench, with three macros and its steps
held to 1 ns, reads 25 s/us. The whole run took 124 ngspice CPU-minutes over 68 runs, and
.ci/run took 21 minutes of wall time on eight cores, 19 of them in the macro's specification
rows.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: bias, ota, tgate, clkgen, biquad, the top level coobiq and the sequencer's d_cosim view; cap_arrays.spice is generated by scripts/cap_arrays.py |
| rtl/ | the sequencer in SystemVerilog |
| tb/ | the sequencer's Icarus benches and its d_cosim wrapper |
| benches/ | ngspice decks, one per row of the specification, the switch and operating-point checks, the drawn OTA's loop and the excess block bench |
| layout/ | the OTA's klayout.db drawing script and its plot script |
| coobiq/ | the sizer, process-parameter reader, waveform measurements and the charge fit of the excess bench |
| scripts/ | generators (process sweep, capacitor arrays, sequencer netlist), reports and the demo plot |
| signoff/ | the sign-off configurations (coobiq, ota, opcheck, and crossings outside CI), the specification's limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, the corner and mismatch record, notes on design failures and plots |
