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
            │ gated clock ─> READY flop    │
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
around 0.45 V. The two OTAs are one Miller-compensated two-stage amplifier whose device sizes come
from a differential-evolution sizer (coobiq/sizer.py), which works from the kit's own saturation
voltages and rejects every trial outside its ranges: bandwidth and slew derived from the
filter's settling and the ADC's sampling load, and a noise range set by the filter model's noise
terms (doc/notes/ota-ranges.md). The OTA is drawn (layout/ota.py), and every macro bench
simulates both OTAs from the extraction of that drawing. The capacitor bank that holds all six
arrays is drawn too (layout/capbank.py) and signed off alone, but the macro still simulates its
schematic, because the drawn bank's shields load the virtual grounds enough to move the VREF
rejection row (doc/notes/capbank-vref-rejection.md). The bias cell's master device, the switches
and the clock generator are still schematics. On enable the sequencer releases the bias and the
clock generator at once, holds both integrators in their common-mode preset through the first
phase 2 of the gated clock, and raises READY on the clock edge that ends it, 200 to 400 ns after
EN. In that phase 2 every switched capacitor samples a defined level (C2 takes signal ground from
the preset tie behind the series gate, and the OTA-side plates are held at VREF), and the preset
switches open only once the phase has ended, so both outputs start at signal ground
(doc/notes/preset-start.md). The clock generator follows CLK by about 4 ns, so that VOUT still
holds its value for some nanoseconds after the CLK pin rises (doc/notes/output-window.md). A
Python model (coobiq/model.py) predicts the response, the step and the noise from the
OTA's own block simulations, and the datasheet (doc/datasheet.md) is generated from the sign-off
run.

## Blocks

| Block | Source | State | Area |
|---|---|---|---|
| ota, two in the macro | circuits/ota.spice, layout/ota.py | drawn, extracted | 7316 um2 each |
| capbank, all six arrays | circuits/capbank.spice (typed out by scripts/cap_arrays.py), layout/capbank.py | drawn and signed off alone, schematic in the macro | 28717 um2 |
| bias | circuits/bias.spice | schematic | |
| switches and preset logic | circuits/tgate.spice, circuits/biquad.spice | schematic | |
| clkgen | circuits/clkgen.spice | schematic | |
| sequencer | rtl/sequencer.sv, flow/ | routed by the OpenROAD flow, simulated as kit cells or through d_cosim | 323 um2 of cells |

The whole macro is estimated at 0.063 mm2: the drawn cells, an estimate of 5300 um2 for the
blocks that are still schematics from their devices and passives, and 30 % more for the wiring
between the blocks (doc/datasheet.md, "Layout").

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| CLK | input | rail to rail | 5 MHz clock, 50 % duty |
| EN | input | rail to rail | high enables, low powers down and resets the sequencer, asynchronous to CLK; must stay low until VDD is within 1.08 to 1.32 V, because only EN low resets the sequencer |
| READY | output | rail to rail | high once preset has ended |
| IREF | input | about VDD - 0.55 V | 10 uA reference current drawn out of the pin, present in power-down |
| VSG | input | 0.45 V | signal ground |
| VREF | input | 0.30 V | OTA input reference |
| VIN | input | 0.25 to 0.65 V | signal, through the off-macro prefilter |
| VOUT | output | 0.25 to 0.65 V | filtered signal, held in phase 2, valid from 60 ns after CLK falls to 3 ns after CLK rises at every corner |

VOUT is held through phase 2 (CLK low). As phase 2 begins, C3 joins the output and kicks it by
up to about 20 mV at the ends of the range, and as phase 2 ends it steps by about 0.5 mV with
P2E and dips by 1 to 3 mV as the switch from C3 releases its charge. In between it stays within
0.25 mV of its held value, from at most 60 ns after the CLK pin falls to at least 3 ns after it
rises at every corner and at both ends of the output range (the window bench,
doc/notes/output-window.md), so an ADC may sample it on the rising CLK edge with up to 3 ns of
delay of its own. The benches read VOUT where P2E falls
(doc/notes/measure-output-sample-instant.md). In power-down VOUT sits at VDD, and between EN and
READY it swings from VDD down to about 0.13 V before the preset holds it, so the next stage must
ignore it until READY and the filter's settling after it.

## Results

Every transistor figure below comes from ngspice, with both OTAs taken from the capacitance-only
extraction of their layout. The bias cell, the switches, the capacitor arrays (the schematic of
the bank) and the clock generator stay schematics, with junction areas and estimated wire loads
between the blocks, and
the sequencer runs as kit standard cells or through d_cosim. The model rows come from
coobiq/model.py fed by block runs of the extracted OTA at the same corner. The figures are those
of one run, `make test` in a clean clone (.ci/run) at 99a22cb on 2026-12-26, at the corners tt, ss_cold,
ss_hot and ff_hot, with fixed-seed mismatch samples at tt. The saturation rows judge the
schematic OTA in signoff/opcheck.toml, and the phase margin of the drawn OTA alone is given under
"OTA layout".

| Row | Limit | tt | Worst over corners and samples | Status |
|---|---|---|---|---|
| Gain at 100 kHz | -3.0 dB within 0.4 dB | -3.010 dB | -3.019 dB (ss_hot), -3.037 dB (mismatch) | met |
| DC gain | 0 dB within 0.1 dB | -0.015 dB | -0.027 dB (ff_hot), -0.028 dB (mismatch) | met |
| THD, 40 kHz, 400 mVpp | at most -55 dBc, tt | -87.7 dBc | | met |
| Output offset, nominal devices | within 30 mV | +2.91 mV | +4.56 mV (ss_cold) | met |
| Output offset, mean magnitude plus 3 sigma, 30 samples | within 30 mV | 12.8 mV | | met at tt |
| Worst-corner offset plus the tt run's 3 sigma (project's own goal) | at most 30 mV | | 14.3 mV (ss_cold) | met |
| Enable to READY, worst clock phase | at most 1000 ns | 390 ns | 391 ns (ss_cold) | met |
| Bias current error at READY, earlier phase | at most 1 % | 0.004 % | 0.045 % (ss_hot) | met |
| OTA output error at READY, earlier phase | at most 2 mV | 0.00003 mV | 0.095 mV (ss_hot) | met |
| Enabled supply current | at most 600 uA, tt | 340.7 uA | | met |
| Power-down current, clock running, ADC front end idle on VOUT | at most 2 uA, ff_hot | | 1.31 uA (ff_hot) | met |
| Gain at 500 kHz | at most -25 dB | -27.95 dB | -27.95 dB (ff_hot) | met |
| Step settling from READY to 2 mV | at most 13 us, tt | 10.8 us | | met |
| Phase margin, OTA1 and OTA2 in the filter | at least 55 deg | 74.1, 70.0 deg | 68.3, 63.4 deg (ff_hot) | met |
| Model gain at 50 kHz against the transistors | at most 0.2 dB | 0.00002 dB | 0.0039 dB (ff_hot) | met |
| Model step settling from READY to 2 mV | at most 13 us | 10.8 us | 10.8 us (every corner) | met |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | met |
| Flow setup and hold slack, slow and fast with 5 % derate | at least 0 ns | | 0 ns setup, 0.173 ns hold | met |
| Flow detailed-route violations | 0 | | 0 | met |
| Worst switch time constant (project's own row) | at most 5 ns | 1.28 ns | 3.62 ns (ss_cold) | met |
| V1 and V2 against VSG one period after READY (project's own row) | at most 1 mV | 0.23 mV | 0.40 mV (ss_cold) | met |
| Output window, VOUT within 0.25 mV of its held value, at 0.25 and 0.65 V (project's own row) | at least 40 ns | 65.0 ns | 53.1 ns (ss_hot) | met |
| End of the output window after the CLK rise (project's own row) | at least 1 ns | 4.8 ns | 3.4 ns (ff_hot) | met |
| VDD rejection, 10 mV at 25 kHz (project's own row, tt and slow corners) | at least 46.2 dB | 49.1 dB | 47.3 dB (ss_hot) | met |
| VDD rejection, 10 mV at 5.05 MHz read at 50 kHz (project's own row, tt and slow corners) | at least 46.2 dB | 35.9 dB | 31.0 dB (ss_hot) | missed, listed |
| VREF to VOUT at 100 kHz (project's own row, tt and slow corners) | -5.64 dB within 0.4 dB | -5.82 dB | -5.82 dB (tt) | met |
| VSG to VOUT at 75 kHz (project's own row, tt and slow corners) | 3.45 dB within 0.4 dB | 3.49 dB | 3.51 dB (ss_hot) | met |
| ADC read error, 1 pF reset to 0 V, 78.5 ns track (project's own row) | within 48.8 uV | +67.2 uV | -108.6 uV (ss_hot) | missed, listed |
| Held output shift with that ADC load (project's own row) | within 48.8 uV | -160.8 uV | -303.7 uV (ff_hot) | missed, listed |
| OTA saturation margin, output at 0.30 and 0.45 V (project's own row, schematic) | at least 50 mV | 141.5 mV | 58.3 mV (ff_hot) | met |
| OTA saturation margin, output at 0.25 and 0.65 V (project's own row, schematic) | at least 50 mV | 91.5 mV | 53.5 mV (ss_hot) | met |
| Wake-up, stretch | at most 500 ns | 390 ns | 391 ns (ss_cold) | met |
| Input-referred noise, 0 to 500 kHz, model estimate, stretch | at most 200 uVrms | 166.2 uVrms | 186.4 uVrms (ff_hot) | met |

The figures differ a little from those of the run before the bank was drawn (94e47c5), although
the arrays' units and wire estimates are the same. The macro's netlist now takes all units from
one subcircuit and holds the bank's 44 dummy units as cap_cmim instances with both plates on VSS.
Each dummy draws its own mismatch number from the fixed seed, so every sample's draws moved (the
offset sigma at tt reads 3.24 mV against 2.86 mV), and the new order and the dummies' inner nodes
move the transient's own error. The nominal offset at ff_hot reads +0.36 mV against -0.01 mV, past
the 0.1 mV that doc/notes/simulation-cost.md takes as an offset's tolerance, and every other
nominal figure moved by less than its tolerance there (THD by 0.28 dB, to -88.0 dBc).
The wake-up errors are taken at the READY of the earlier clock phase, 1 ns before preset ends,
and the wake-up time at the later one. `make wake-sweep` steps EN across one clock period at tt,
ss_cold and ss_hot (doc/corners.rst, made before the OTA resize).
The bias currents are read as the drops across the power-down switches xm9 and xm10, which
carry the tail and second-stage currents, because the extraction keeps the labelled nets but
renumbers the devices. Every filter bench fits the filter's slow ringing after READY (and
after the dcgain bench's step) rather than waiting it out, and so reads the settled figure, where
the earlier 12 to 28 us records still held 0.005 to 0.02 dB of that ringing in their gains
(doc/notes/simulation-cost.md).

VOUT drives the ADC's sampling capacitor directly. With a 1 pF capacitor reset to 0 V through a
kit transmission gate and tracking from 20 ns after the CLK fall to 1.5 ns before its rise, and
with 1 pF of static load on VOUT beside it (on the loaded and the unloaded filter alike), the
ADC reads VOUT 12 to 109 uV off the unloaded filter and the held output moves by 80 to 304 uV
over the corners, against half an LSB (48.8 uV). The resized OTAs recover the 0.24 V dip of the
capacitor's charge well within the track. What is left is the charge that the ADC's own switch
releases as it opens, 6.5 to 9.8 ns before P2V falls, which is still ringing on VOUT when C3 takes
it into the filter's state. Three resizes of both OTAs were tried and none met both rows
(doc/notes/adc-load.md), so both stand in signoff/pending. With the ADC's hold edge 20 ns before
the CLK rise, or after P2V has fallen, both rows are met at tt with that static load
(`make adc-sweep`, -14.0 and -9.0 uV, and +18.0 and -18.4 uV), so the datasheet places the hold
edge there for such a load; with the ADC's capacitor alone on VOUT, the read error at the hold
edge 20 ns before the CLK rise exceeds half an LSB at tt (a run of the adc_load deck without that
static load, both OTAs extracted). An ADC may start tracking 5 ns after the CLK fall at tt, later
at ss_hot (20 ns keeps 12 ns to P1V at the slow corners), and its switch must stay open while EN
is low, since an ADC that kept sampling in power-down would draw about 6.6 uA a picofarad from
VDD (estimate).

The near-clock VDD rejection row cannot be met by a single-ended design: ripple near 5 MHz enters
the OTAs and switches as signal does and folds into the band when sampled, so 10 mV there leaves
220 to 367 uV at VOUT. It stands in signoff/pending, so `signoff run signoff/coobiq.toml` ends
in SIGNOFF OPEN rather than PASS, and the datasheet gives the supply ripple near the clock that
the macro tolerates (1.33 mV). The rejection bench and the derivation of its limits are in
doc/notes/supply-reference-rejection.md, and the datasheet gives the ripple and noise that VREF
and VSG may carry.

The noise row is a stretch row and gates nothing. It is met at every corner: 155.0 to 186.4
uVrms, of which 86 to 116 uVrms is kT/C and 129 to 148 uVrms the OTAs, against 211 to 235 uVrms
before the OTAs were resized. The sizer now holds the OTA to a noise range set by the filter
model's noise terms, and the cut came from a lower zero resistor (1.69 against 4.6 kOhm), whose
gain plateau above the zero had held the OTA's wideband noise up to hundreds of MHz, twice the
pair's gate area and twice its current, with a 2.31 pF Miller capacitor keeping the bandwidth
that the ADC's rows need (doc/notes/ota-ranges.md, doc/notes/noise-stretch.md).

At the eight crossings of supply, temperature, skewed process and passives (doc/corners.rst),
with both OTAs extracted and the schematic arrays, every row holds. The second OTA's phase margin
is lowest at ss_hot_bcs (60.5 deg), and the noise reads 155.0 to 188.1 uVrms. The offset with 300
mismatch samples at ff_hot, run with the drawn bank extracted as well, reads 14.1 mV of mean
magnitude plus 3 sigma (sigma 4.01 mV) against 30 mV. Rows not met are listed, with their reasons, in signoff/pending, which `make test`
prints at its end.

![Response to the 100 kHz and 500 kHz tones at tt](doc/plots/response_tt.png)

The plot comes from `make demo`: VIN is the input pin behind the 5 kOhm, 20 pF source, and the
dots are VOUT where the early phase 2 falls at the end of each clock period, where the next
stage samples it. Both OTAs are extracted.

## Model

coobiq/model.py is the filter's error and noise model. It reads the loop from
circuits/biquad.spice (which OTA each capacitor array feeds, how many cap_cmim units the array
holds between its two ports of the bank in circuits/capbank.spice, and in which phase each plate meets the input,
signal ground, an OTA output or the virtual ground) and steps the
charge equations of each phase, so the phasing of the netlist is what it models. Each transfer
conserves charge at the OTA's inverting input with the virtual ground at -Vout/A. Incomplete
settling leaves exp(-t/tau) of each step, with tau = 1/(2 pi GBW beta) over the measured width of
the virtual-ground phase, and slewing at the measured rate eats into that time for large steps.
The model bench reads the bank from the run's own netlist, so an extracted bank's wiring on each
integrator's virtual ground enters those charge equations and the loop's beta beside the biquad's
own estimates. With the drawn bank extracted (345 fF on n1 and 264 fF on n2 at tt) the model read
0.013 dB off the transistor gain at 50 kHz (`signoff sim signoff/coobiq.toml model --corner tt`
at 6decd6d), because the wiring on the switched top plates, which joins n1 only in phase 2, and the
couplings between bottom plates are not modelled.
The response is the z-domain transfer of the resulting one-period state map. Capacitor-ratio
error is the spread of that response when each unit strays by the kit's cap_cmim mismatch
(1 % over the square root of its area in um2, read from the kit's mismatch library), as a sigma
from 500 fixed-seed draws: 0.009 dB at DC and 0.013 dB at 100 kHz in the sign-off run. The charge that C3's output switch releases at the end of phase 2
(review finding V2) is not modelled, because the output is read before it arrives. The step
response starts from the preset state that the netlist sets: both outputs at signal ground, and
each switched capacitor holding what its plate sampled in the preset's phase 2 (the input,
signal ground, or VREF where a plate meets an OTA output in unity gain), with phase 1 first. The
model bench also runs the model from that state on the input samples of its 50 kHz transistor
run and prints the largest difference over the first 2 us after READY (start_difference_mv):
0.62 to 1.45 mV over the corners in the run named under Results, which is the OTA offset
building up (+4.6 mV at ss_cold) and which the model does not hold.

Noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. Every switched capacitor leaves kTC of charge as it samples and again as it
transfers. The OTA's input-referred .noise density, limited by the loop of each transfer
(|beta A / (1 + beta A)| with the OTA's simulated open-loop gain), is held at the end of each
transfer and folded into the first Nyquist band, and the output OTA's own noise is added as the
next stage samples it. The output density is integrated from 0 to 500 kHz and divided by the DC
gain, with the OTA's flicker noise held flat below 10 Hz, where its .noise run starts.

The command bench `model` (coobiq/model_bench.py) writes its own decks at each corner through
signoff's header and netlist: the drawn OTA (extracted) open loop with its bias cell and a 1 pF
load, for DC gain, GBW, input capacitance, the unit capacitor's value and .noise; the OTA in a
capacitor integrator step for the slew rate, timed between 20 and 80 % of the output's own
swing; and the whole macro with a 50 kHz, 100 mV tone for 21 us, whose gain it reads over one
period from 1 us with the filter's slow mode fitted, as the response bench does, and whose phase-2
width it reads. It stops unless every cell that it lists is defined exactly once in each deck,
from signoff's netlist (review finding V5).

## Sequencer

rtl/sequencer.sv synchronises EN with two flip-flops that EN low clears, the first on the rising
CLK edge and the second on the falling edge. BIAS_EN follows EN at once, so the bias and both
OTAs start settling from EN. The synchronised enable (CLK_EN) opens a latch-based clock gate
while CLK is low, so the clock generator starts at once with phase 2 while both integrators sit
in preset. The next rising CLK edge is the first edge of the gated clock. It ends that phase 2,
and a flip-flop on the gated clock raises READY and takes PRESET low on it, so preset always ends
where phase 1 begins. READY therefore rises 200 to 400 ns after EN, depending on the phase of EN
against CLK. EN low clears both synchroniser stages and the latch at once, and the READY
flip-flop with CLK_EN (doc/notes/wake-up-500ns.md).

The self-checking bench (tb/sequencer_tb.sv) drives 300 EN pulses of seeded random length and
phase, checks every output against a reference model in the middle of each clock phase and just
after EN falls, and checks that GCLK moves only with CLK.
The reset test (tb/sequencer_reset_tb.sv) holds EN low from time zero, with no edge to clear
from, and fails on any unknown output. The planted fault
tests/faults/sequencer_first_stage_unclear.patch leaves the first synchroniser stage out of EN's
clear, and the bench catches it.

The sequencer goes through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2,
sg13g2_stdcell) with `make flow-bench`, which signoff runs as the bench flow. flow/config.mk reads
rtl/sequencer.sv with Yosys's own SystemVerilog reader, which keeps the clock-gate latch's clear as
the reset of one sg13g2_dllrq_1, and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners in one session. flow/constraint.sdc sets a 200 ns clock on CLK, a 5 % derate
(early 0.95, late 1.05), a false path from the asynchronous EN and a 20 ns output delay on
CLK_EN, PRESET and READY. The counter flip-flop on GCLK is timed against CLK through the gating
AND, so no generated clock is needed. Each run starts from an empty build/flow/ and uses two
threads. The die is 95 by 95 um, because the platform's power grid needs a core of at least
53.6 um each way (doc/notes/flow-pdn-core-width.md).

Synthesis gives eight cells (three sg13g2_dfrbpq_1, one sg13g2_dllrq_1, one sg13g2_and2_1, two
sg13g2_inv_1 and one sg13g2_buf_1, 203 um2), and the routed block holds 22 cells of 323 um2 with
its clock-tree, port and hold buffers. In the clean-clone run the flow read 0 ns of worst setup
slack, 0.173 ns of worst hold slack and 0 detailed-route violations. The setup figure is 0 at
both corners because the worst path ends at the clock-gate latch: CLK_EN arrives 0.55 ns after
the latch opens on the falling CLK edge, and OpenSTA borrows that time from the latch's 99.9 ns
window and reports the borrowing path with zero slack (the flow's final report,
6_finish.rpt).

![Routed sequencer](doc/plots/sequencer_routed.png)

## Datasheet

doc/datasheet.md and its plots in doc/plots/ are generated by `make datasheet` (scripts/datasheet.py)
from one finished sign-off run: build/signoff/coobiq/spec/table.md and values.csv, the model
bench's model.json at each corner, the settling and wakeup waveforms at tt, and the OTA's own
run for its area. It gives each row's minimum, typical and maximum over the corners and under
mismatch, and gives the output window, the input's load, the output through wake-up and the
supply and reference rejection from the benches' printed figures. It takes each figure's source
from the netlists (cells.spice) that signoff handed the runs of its bench, because signoff labels
every row of a models configuration "schematic" (pending row tool_source_label), and fails where
a netlist and the configuration's layout keys disagree, or on a missing or garbled input. The committed copy was generated from the clean-clone run
at 80dce4f, whose values.csv is identical to that of the run named under Results.

## OTA layout

![The drawn OTA](doc/plots/ota_layout.png)

layout/ota.py places the kit's PCells and wires them with fixed coordinates (`make layout` writes
build/layout/ota.gds, `make layout-plot` the picture). The input pair is a common-centroid array
of four fingers each, ABBA over BAAB, with dummies and an ntap guard ring on the tail. The mirror
load is interdigitated in one row with dummies. The tail and second-stage current sources share
one 6.28 um unit finger with the bias master (5 and 11 fingers, 10 uA each), interleaved so that
both centroids fall on the middle of the row. The second stage is drawn as seven fingers of
6.13 um, because wider fingers lower its threshold (doc/notes/ota-saturation-window.md). The
Miller capacitor and its zero resistor sit beside the second stage, away from the input pair, and
a third substrate tie row runs through the middle of the NMOS stack. Every port and the internal
nets ns, nd, n1, n2, tail and nz are labelled on metal. The cell measures 73.28 by 99.83 um
(7316 um2), against 61.25 by 70.40 um (4312 um2) before the resize, most of the growth being the
Miller capacitor (2.31 pF against 1.11 pF) and the pair (55 um2 of gate per device against 26.5).

`signoff run signoff/ota.toml` judges the drawn cell alone: the kit's DRC deck finds no error,
LVS matches, the extraction carries 119 fF of wiring capacitance, and the OTA in its preset
unity-gain loops with the preset load keeps 74.9 deg of phase margin at tt, 78.5 at ss_cold, 73.4
at ss_hot and 67.0 at ff_hot (benches/loop.sp, at least 55 deg), with SIGNOFF PASS. The DRC log
shows the latch-up rule LU.b and the wide-line spacing rules M1.e to M5.e run. The deck's LU.b
flags only an N+ area that touches no tie grown by 20 um, so layout/latchup.py measures the rule
over the whole area on every drawn cell (`make latchup`): the OTA's farthest N+ lies 13.9 um from
a substrate tie, and a copy of the layout script without the middle ptap row (a planted case in
pytest) reads 25.3 um and fails while the kit deck passes it. The planted fault
tests/faults/ota_pair_well_open.patch leaves out the via from the pair's guard ring to the tail,
and LVS catches it. The OTA schematic had no wire loads of its own, so none was removed when the
extraction took its place. The bias cell's master device stays a schematic.

## Capacitor bank layout

![The drawn capacitor bank](doc/plots/capbank_layout.png)

The six arrays of the biquad are drawn as one cell, `capbank`, from the placement table in
coobiq/capbank.py, which both scripts/cap_arrays.py (the netlist circuits/capbank.spice) and
layout/capbank.py (build/layout/capbank.gds) read, so the two cannot disagree on a unit. The 79
units, each a 5.77 um cmim PCell of its own, fill a 9 by 9 grid with two dummies, inside a ring of
42 dummies whose plates are on VSS. The inner grid is point-symmetric, so the centroid of every
even array is the bank's centre; C2 holds the centre and the lone units of C1 and C3 sit beside it,
0.2 pitch off. CA and CB alternate in a checkerboard and the small arrays are spread over the grid.

| Port | Plate | Net in the biquad |
|---|---|---|
| CA_T, CA_B | top, bottom | n1, a1 |
| CB_T, CB_B | top, bottom | n2, b2 |
| C1_T, C1_B ... C4_T, C4_B | top, bottom | r1, l1 ... r4, l4 |
| VSS | dummies, shields, substrate ties | VSS |

Every unit has the same two straps. The top plate leaves upwards on TopMetal1 and drops to a
Metal4 strap across the channel's top-plate buses, and the bottom plate drops on Metal5 to a Metal4
strap across the bottom-plate buses of the channel below. Each array has its own slot in both bus
groups (Metal3), and a VSS line parts the first integrator's arrays from the second's. The two
groups of a channel are parted by a VSS shield on Metal3 and Metal4, guarded from the plates beside
them by VSS lines on Metal3 and covered by VSS Metal4 between the straps, because the extraction
reaches 8 um from a plate's edge (doc/notes/capbank.md). Top-plate buses end on Metal4 spines left
of the grid and bottom-plate buses on spines to the right, where the ports are labelled. The cell
measures 134.55 by 213.43 um (28717 um2); the columns are 11.2 um apart for the same reason as the
covers.

`signoff run signoff/capbank.toml` judges the bank alone, with SIGNOFF PASS in the clean-clone runs at
99a22cb and 8308264: the kit's DRC deck
finds no error, LVS matches 121 devices and 13 ports, and `signoff extract` takes under 2 s. On
the extracted bank (benches/ratios.sp, coobiq/ratios.py) the largest ratio error is 0.0026 %
(at most 0.2 %), and the largest capacitance from one array's bottom plate to another's top plate
is 0.0068 of a unit at ff_hot (CB into CA, 0.31 fF; the project's own row allows 0.01 of a unit,
which is 0.2 % of the five-unit arrays). The planted fault
tests/faults/capbank_unit_wrong_array.patch straps C2's centre unit to CB's buses, and LVS catches
it.

The biquad instantiates the bank once. The macro's configuration lists it as a cell, but still
from its schematic with the biquad's wire estimates, because the drawn bank missed a row in the
macro. With its extraction in every macro bench (the clean-clone run at d94938d) every other met
row stayed met, but its wiring put 345 fF on n1 and 264 fF on n2, 249 fF of the first to the VSS
shields, and VREF then reached VOUT at -6.91 dB at 100 kHz against -5.64 dB within 0.4 dB
(doc/notes/capbank-vref-rejection.md). In that configuration the response at tt read -3.024 dB
at 100 kHz against -3.010 dB, the offset rose by 1.2 to 1.9 mV at the crossings, and the second
OTA's phase margin fell by about 3 deg (57.3 deg at ss_hot_bcs). The shields that face the
top-plate buses are to follow VREF in the next drawing.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, Yosys, KLayout, Magic, netgen, OpenROAD with its
flow scripts in $FLOW_HOME, GNU make, patch, Python 3.11 with the packages in requirements.txt,
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. Only a run
whose last line reads SIGNOFF PASS is signed off.

```
make demo    # the macro filtering the 100 kHz and 500 kHz tones at tt, figures and plot in build/demo
make test    # pytest, the whole sign-off run of every configuration, then signoff/pending and the CPU time per bench
```

`make test` is what CI runs (.ci/run). It signs off four configurations in turn:
signoff/coobiq.toml (the macro's rows, the model, the sequencer's bench and flow), signoff/ota.toml
(the drawn OTA alone), signoff/capbank.toml (the drawn capacitor bank alone) and
signoff/opcheck.toml (the schematic OTA's operating point). Other targets:

| Target | Does |
|---|---|
| `make process` | sweeps the kit models in ngspice and writes coobiq/sg13_lv_process.toml |
| `make size` | reruns the sizer that chose the OTA (seed 1) |
| `make logic-bench` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow-bench`, `make flow-plot` | the sequencer through the OpenROAD flow in build/flow, and the routed block's picture |
| `make datasheet` | doc/datasheet.md and its plots from build/signoff/coobiq and build/signoff/ota (`RUN=`, `OTA_RUN=` for other run folders) |
| `make cpu-report` | CPU seconds per simulated microsecond of each bench run |
| `make layout`, `make layout-plot`, `make capbank-plot` | draws the OTA and the capacitor bank into build/layout/, and their pictures |
| `make crossings` | the crossing corners of doc/corners.rst, outside CI (`JOBS=4`) |
| `make offset-300` | 300 offset mismatch samples at ff_hot, outside CI |
| `make wake-sweep` | the wakeup bench with EN stepped across one clock period at tt, ss_cold and ss_hot, outside CI, into doc/corners.rst |
| `make adc-sweep` | the ADC load bench with the sampling capacitor, reset level, input and track timing stepped at tt and ss_hot, outside CI, into doc/adc_sweep.csv (`ADC_SUBSET=1` for six points at tt) |
| `make latchup` | the latch-up rule LU.b measured on every drawn cell by layout/latchup.py, also part of `make test` |

## Simulation cost

The clean-clone run of .ci/run named under Results took 257.5 CPU-minutes (user and system) and
53.0 minutes of wall time on eight cores, of which ngspice took 206.5 (`make cpu-report`
prints each run's CPU seconds per simulated microsecond). The run at 94e47c5, before the bank,
took 256.1 and 55.2 minutes the same day. Neither can be held against the 122.2
CPU-minutes and 22.7 minutes of the run at a647290 before the OTA resize, because the machine
ran slower that day: the unchanged response deck of b527005 took 263.5 CPU seconds at tt against
about 90 s in that run. ngspice's own work per simulated microsecond did not change with the
resize (8,359 Newton iterations a microsecond for the response at tt, against 8,380), the
response, window and model records are 10, 22 and 5 % shorter, and the sizer's run in pytest
grew from about 3 to about 10 minutes of one core, because the noise range and the 62 degree
phase margin range need 170,000 evaluations instead of 24,000. The run stays above the 80
CPU-minutes that leave room for the fully differential configuration on a two-core machine
(signoff/pending, doc/notes/simulation-cost.md). The THD run alone, with the row's four periods
of 40 kHz after settling, is the longest, and its bench is given an hour instead of the default
30 minutes. The extraction runs every finger of the drawn OTA as a device of its own (46
transistors per OTA against 9 in the schematic).

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: bias, ota, tgate, clkgen, biquad, the top level coobiq and the sequencer's d_cosim view; capbank.spice is generated by scripts/cap_arrays.py from the bank's placement in coobiq/capbank.py |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and report hook |
| tb/ | the sequencer's Icarus benches and its d_cosim wrapper |
| benches/ | ngspice decks, one per row of the specification, the switch and operating-point checks, the drawn OTA's loop and the excess block bench; the model writes its own decks |
| layout/ | the klayout.db drawing scripts of the OTA and the capacitor bank, the latch-up check and the layout plot script |
| coobiq/ | the sizer, process-parameter reader, waveform measurements, the charge fit of the excess bench, the filter model and its command bench, and the flow's figure reader |
| scripts/ | generators (process sweep, capacitor arrays, sequencer netlist), the flow bench, the datasheet, reports and the demo plot |
| signoff/ | the sign-off configurations (coobiq, ota, opcheck, and crossings outside CI), the specification's limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the corner and mismatch record, notes on design failures and plots |
