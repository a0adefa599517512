# ADC sampling load on VOUT

VOUT drives the telemetry ADC's sampling capacitor with no buffer, so OTA2 is also the ADC's driver. The ADC load bench (benches/adc_load.sp) runs two filter cores from one gate-level sequencer, one fixture, one input and one clock. One core carries the ADC's sampling front end on VOUT and the other carries none, and both keep the fixture's static 1 pF load, so the difference between the two is the ADC's own effect. Each core has its own 5 kOhm and 20 pF prefilter and its own reference mirror. The input is held 0.2 V above VSG through enable, as in the settling bench.

The front end (benches/adc_front_end.spice) is a 1 pF capacitor behind a transmission gate of sg13_lv_nmos 8 um and sg13_lv_pmos 16 um at 0.13 um, with a second gate of the same size that resets it to 0 V while it is not tracking. Each gate is driven by sg13g2_buf_1 (nmos) and sg13g2_inv_1 (pmos) on the bench supply vddb, from pulse sources that follow the fixture's clock source. The capacitor tracks VOUT from 20 ns after the CLK pin falls until 1.5 ns before it rises, and is reset from 40 ns after the CLK rise until 2 ns before the next track starts. The powerdown bench carries the same front end on the running macro's VOUT, idle with its track switch open and its capacitor held at 0 V.

| Parameter of the deck | Default | Meaning |
|---|---|---|
| sample_cap | 1p | sampling capacitor |
| reset_level | 0 | level the capacitor is reset to |
| input_level | vsg+0.2 | input source |
| track_start | 20n | start of tracking after the CLK fall |
| track_end | 1.5n | end of tracking before the CLK rise, negative after it |
| reset_after | 40n | start of the reset after the CLK rise |
| reset_gap | 2n | end of the reset before tracking starts |
| stop_time | 8u | record length |

Any of them can be set for one run with `signoff sim signoff/coobiq.toml adc_load --corner tt --samples 0 --at track_end=-5n`, which is how the sweep runs them.

## Measurement

`python3 -m coobiq.measure adc` reads four sequences, one sample a clock period.

| Figure | Read |
|---|---|
| read_error_uv | loaded less unloaded VOUT 0.5 ns before the first of the switch's two gates has moved a tenth of its swing; the worst of the last microsecond's reads and the settled value |
| pedestal_mv | the capacitor 2 ns after the nmos gate is halfway down, less its value at the read; the worst over the window (the ADC's own error, no row) |
| held_shift_uv | loaded less unloaded VOUT where P2E starts to fall, settled |
| n1_residual_uv | loaded less unloaded n1 where P2V is halfway down; the worst over the window |

The pmos gate's inverter is one stage ahead of the nmos gate's buffer, so the pmos starts to turn off about 0.2 ns first and its channel and overlap charge already kick VOUT by 1 to 1.4 mV while the nmos gate has barely moved. Both gates couple into VOUT from the first millivolts of their swing, hence the lead of 0.5 ns.

The settled values come from a least-squares fit of d[n] = d_inf + Re(c p^n) to the per-period differences from 3 us to the end of the record, with the pole pair p fitted by linear prediction on the unloaded VOUT's own step (0.915 to 0.918 at 5.1 deg over the corners, as expected). The fit stops with an error when the differences scatter about it by more than 10 uV rms, or by more than 5 % of the settled value where that is larger (a start 2.5 ns after the CLK fall moves the output by 160 mV). The differences follow the output's own step, which still moves by millivolts at 8 us, so the fit of a short record is some percent off the settled value. Before 3 us VOUT is still far down its step, where the differences do not yet follow the one pole pair, and a fit from 1.5 us reads 7 uV further out at tt.

Check against one long record (`signoff sim signoff/coobiq.toml adc_load --corner tt --samples 0 --at stop_time=16u`, 2026-12-26): the fit from 3 to 10 us gives a held shift of -277.5 uV and a settled read error of +146.7 uV, and the same fit to 16 us gives -271.0 and +152.6 uV, where the mean of the last 2 us reads -268.5 and +155.4 uV. The same 10 us record cut at 8 us reads a held shift of -283.8 uV and a read error of +142.8 uV, 13 uV (5 to 9 %) from the 16 us figures, against 9 uV (3 %) at 10 us.

The sign-off bench keeps 8 us, because the whole run must fit its CPU budget (doc/notes/simulation-cost.md) and both rows miss by 1.3 to 13 times their limit. At reltol 1e-4 a 10 us corner cost 268 to 334 CPU seconds in runs made beside other simulations. reltol 3e-4 saved 36 % of the iterations but left the held differences scattering by 25 uV rms about the fit at tt, which the measurement refuses. reltol 2e-4 saved about 21 % of the CPU time, but the measurement refused its ss_cold run for the same scatter and at tt it read a held shift of -304.9 uV against -283.8 uV at 1e-4. reltol 1e-3 is wrong by a factor of two (see below). `make adc-sweep` keeps 10 us.

## Figures

From the clean-clone CI run at 94e47c5 on 2026-12-26 (`make test` through .ci/run), one run a corner, both OTAs from their extracted layout, the other blocks schematic, 8 us at reltol 1e-4. Row limits are ±48.8 uV.

| Corner | Read error | Settled read | Held shift | n1 at P2V | Pedestal | P2V after CLK rise | Opening before P2V |
|---|---|---|---|---|---|---|---|
| tt | +66.5 uV | +66.5 uV | -161.0 uV | -34.3 uV | 3.88 mV | 5.5 ns | 7.6 ns |
| ss_cold | -12.0 uV | -12.0 uV | -79.8 uV | -17.8 uV | 3.44 mV | 7.6 ns | 9.8 ns |
| ss_hot | -108.7 uV | -103.9 uV | -288.6 uV | -49.3 uV | 3.57 mV | 7.4 ns | 9.5 ns |
| ff_hot | -79.8 uV | -72.3 uV | -304.0 uV | -63.4 uV | 3.90 mV | 4.4 ns | 6.5 ns |

The read error meets its row at ss_cold only, and the held shift at no corner. Against the run before the resize both fell by 1.4 to 4 times, except the held shift at ss_cold, which went from +62.3 to -79.8 uV. Both rows stay listed in signoff/pending. The OTAs and the attempts that led to them are in the next section.

Before the resize, in the clean-clone CI run at a647290 with the same bench:

| Corner | Read error | Settled read | Held shift | n1 at P2V | Pedestal | P2V after CLK rise | Opening before P2V | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | +142.8 uV | +140.7 uV | -283.8 uV | -41.0 uV | 3.86 mV | 5.5 ns | 7.6 ns | 262 s |
| ss_cold | +47.9 uV | +41.5 uV | +62.3 uV | -13.6 uV | 3.42 mV | 7.7 ns | 9.8 ns | 226 s |
| ss_hot | -150.2 uV | -139.9 uV | -512.9 uV | -76.9 uV | 3.54 mV | 7.4 ns | 9.5 ns | 213 s |
| ff_hot | -229.5 uV | -223.7 uV | -616.3 uV | -129.9 uV | 3.88 mV | 4.4 ns | 6.5 ns | 259 s |

The read error met its row at ss_cold only, by 0.9 uV, and the held shift at no corner. The first runs of the bench, with a 10 us record (`signoff sim signoff/coobiq.toml adc_load --corner CORNER --samples 0`, 2026-12-26), read +154.6, +45.4, -151.6 and -230.3 uV of read error and -277.5, +66.1, -513.1 and -618.6 uV of held shift.

## Resized OTAs

Both OTAs take one sizing (doc/notes/ota-ranges.md), with a 50 uA tail, a 110 uA second stage, a 2.31 pF Miller capacitor and a 1.69 kOhm zero resistor, against 25 uA, 80 uA, 1.11 pF and 4.6 kOhm before. Its bandwidth range comes from this load: the output OTA slews the 0.24 V dip at 20 V/us and settles to 48.8 uV within the 78.5 ns track, and the first OTA pulls n1's 25 mV kick back to 15 uV by the time P2V falls. The dip itself is now gone well before the track ends (at tt VOUT is within 0.8 mV of the level that it ends the track at 40 ns after the track starts, and within 1 uV of it from 60 ns). What is left is the charge that the ADC's own switch releases as it opens.

| Quantity in the CI run, period from 7.05 us | tt | ff_hot |
|---|---|---|
| Kick on VOUT as the ADC's switch opens | +2.54 mV | +2.57 mV |
| Undershoot after it | -400 uV | -404 uV |
| Left on VOUT where P2V falls | -160 uV | -319 uV |
| VOUT, loaded less unloaded, 2.5 ns before the track ends | +71 uV | -73 uV |

The output OTA rings back through its kick in about 2 ns and then recovers with its closed-loop time constant, so 5 to 8 ns after the opening a few hundred microvolts are still on VOUT when C3 takes it into n1. That charge moves the filter's state, which the next read carries as well. The single-pole estimate of the ranges note, which covers the dip, sees none of this, and a time constant short enough to clear a 2.5 mV kick to 48.8 uV in 6.5 ns would be about 1.7 ns, a closed-loop bandwidth near 95 MHz.

Three sizings were tried, each for both OTAs, all from the ranges of doc/notes/ota-ranges.md. A1 kept the earlier phase margin range (55 to 60 degrees in the sizer's loop model), which gave a 2.13 pF Miller capacitor and a 1.26 kOhm zero resistor at the same currents. A2 asks for 62 degrees at every corner, to damp the ringing after the kick, and is the sizing that was kept. A3 is A1's ranges with the bandwidth of a 60 ns track (26.5 MHz instead of 21.4 MHz), which gave a 60 uA tail and 100 uA in the second stage. A1 ran drawn and extracted at every corner in a development sign-off run (`make signoff` on the working tree, 2026-12-26), A2 in the CI run above, and all three on the schematic OTA at tt and ff_hot (`signoff sim signoff/coobiq.toml adc_load --corner C --samples 0 --schematic`, 2026-12-26) so that they compare on one footing.

| Sizing | Miller capacitor, zero resistor | Tail, second stage | Phase margin in the sizer's model, worst | Read error tt / ff_hot, schematic | Held shift tt / ff_hot, schematic |
|---|---|---|---|---|---|
| A1 | 2.13 pF, 1.26 kOhm | 50, 110 uA | 58.0 deg (ff_hot) | +62.4 / -85.4 uV | -171.4 / -307.1 uV |
| A2, kept | 2.31 pF, 1.69 kOhm | 50, 110 uA | 65.1 deg (ff_hot) | +75.1 / -38.0 uV | -118.8 / -287.2 uV |
| A3 | 2.13 pF, 1.89 kOhm | 60, 100 uA | 59.0 deg (ff_hot) | +130.6 / -39.1 uV | -109.5 / -354.0 uV |

A1 drawn and extracted, in the development sign-off run, read +45.0, +11.6, -37.3 and -144.1 uV of read error and -204.2, -115.9, -278.9 and -307.5 uV of held shift at tt, ss_cold, ss_hot and ff_hot, with n1 left -41.2, -17.6, -41.3 and -64.8 uV off at P2V.

None brings both rows within 48.8 uV. A3's faster loop lowers the held shift at tt and the read error at ff_hot but raises the others, because the kick's ringing, not the loop's speed, sets what is left at P2V. The rows stay listed in signoff/pending with the figures of A2, which was kept because A1's second OTA read 54.95 degrees of phase margin at the crossing ss_hot_bcs (doc/corners.rst), against 60.5 degrees for A2, at the same currents and noise. The hold edge is the remaining lever: the sweep before the resize read -47 uV of held shift at tt with the track ending 11 ns after the CLK rise, after P2V has fallen, and the datasheet gives that placement.

A 40 ns track asks for 42.3 MHz at the output OTA and 35.6 MHz at the first. The sizer found no sizing for it within its bounds (at most 70 uA of tail and 160 uA of second stage, `python3 -m coobiq.sizer --set adc.track_ns=40`), nor with the bounds widened to 150 and 320 uA and the Miller capacitor down to 1 pF, where the phase margin and xm7's 200 um width range reject every draw. Scaled from A1 it would need about twice the current, some 320 uA an OTA and 660 uA for the macro, above the 600 uA row.

## Power-down

With the idle front end on VOUT, the powerdown_current row reads 1.08 uA at ff_hot (the CI run at a647290) against 0.94 uA without it in the clean-clone CI run at 25fdfc0 and the 2 uA limit. The 0.14 uA is leakage through the open track switch from VOUT, which sits at VDD, into the capacitor held at 0 V. An ADC that kept sampling in power-down would take C (VOUT - reset level) from VDD every period, an estimate of 6.6 uA with 1 pF reset to 0 V at 1.32 V and 5 MHz, so the ADC's switch must stay open while EN is low. That estimate was not simulated.

## Sweep

`make adc-sweep` (scripts/adc_sweep.py) runs the bench with one parameter stepped at a time from its defaults, at tt and ss_hot, with one thread a run, and writes doc/adc_sweep.csv, from which the datasheet takes VOUT's drive. The full sweep is 54 runs of 10 us, about 4.8 CPU-hours on a quiet machine. On the resized OTAs only the six points of its subset were run (`python3 scripts/adc_sweep.py --subset --corners tt --jobs 6`, 2026-12-26, 5017 CPU seconds beside a sign-off run), and the CSV holds those alone. Not run on the resized OTAs: 0.5 and 2 pF, the input at 0.25 V, the 40 and 60 ns tracks, the track starts at 0, 2.5 and 15 ns, the track ends at -5, -2, 5, 10, -8 and -14 ns, and every point at ss_hot.

| Corner | Reset | Track start | Track end | Track | Opening before P2V | Read error | Held shift | n1 at P2V |
|---|---|---|---|---|---|---|---|---|
| tt | 0 V | 20 ns | 1.5 ns | 78.5 ns | 7.6 ns | +73.7 uV | -157.5 uV | -34.3 uV |
| tt | 0.45 V | 20 ns | 1.5 ns | 78.5 ns | 7.6 ns | +91.2 uV | -142.4 uV | -29.6 uV |
| tt | 0 V | 5 ns | 1.5 ns | 93.5 ns | 7.6 ns | +85.5 uV | -147.7 uV | -30.0 uV |
| tt | 0 V | 10 ns | 1.5 ns | 88.5 ns | 7.6 ns | +85.2 uV | -147.2 uV | -31.1 uV |
| tt | 0 V | 20 ns | 20 ns | 60 ns | 26.1 ns | -14.0 uV | -9.0 uV | -3.9 uV |
| tt | 0 V | 20 ns | -11 ns | 91 ns | -4.9 ns | +18.0 uV | -18.4 uV | -5.1 uV |

The sweep's 10 us record reads the default point 7 uV higher in read error and 3.5 uV larger in held shift than the sign-off bench's 8 us record at tt, because the settled values are fitted further out (see Measurement).

Hold edge. With the hold edge 20 ns before the CLK rise (a 60 ns track, the opening 26 ns before P2V) or 11 ns after the CLK rise (the opening 4.9 ns after P2V has fallen), both rows are met at tt: -14.0 and -9.0 uV, and +18.0 and -18.4 uV. The kick of the ADC's own switch then has 26 ns to decay before C3 takes VOUT, or lands after C3 has let go of it. Before the resize the same two placements read +92 and -28 uV, and -175 and -47 uV. The datasheet therefore places the ADC's hold edge at least 20 ns before the CLK rise, or after P2V has fallen, which the window gives as after the output window's end. ss_hot was not run with these placements on the resized OTAs; before the resize the 60 ns track read +334 and -142 uV there.

Reset level and track start. Reset to VSG instead of 0 V the capacitor takes less than a third of the charge, and the rows move by 15 to 18 uV, because the switch's release, not the tracking charge, sets them. Starts 5 and 10 ns after the CLK fall read within 12 uV of the 20 ns start. Before the resize, starts at 0 and 2.5 ns, while phase 1's transfer into the second integrator is still open, moved the held output by -110 and -160 mV at tt, and a start at 5 ns moved it by -145 mV at ss_hot, where P1V falls about 7.4 ns after the CLK fall. The earliest safe start was therefore 5 ns at tt and more than 5 ns at ss_hot, and the default of 20 ns keeps a margin of 12 ns to P1V at the slow corners. Those starts were not rerun on the resized OTAs.

Track time. Before the resize, with 40 ns of track (from 58.5 ns after the CLK fall), OTA2 had not recovered the 0.24 V dip when the switch opened, and the read error rose to +916 uV and the held shift to -1177 uV at tt. The 40 ns track was not rerun on the resized OTAs, whose bandwidth the sizer derived for 78.5 ns (doc/notes/ota-ranges.md).

## Failures

### The ADC's own switch moves the held output

Failure. With the default timing the held VOUT moves by -278 uV at tt and -619 uV at ff_hot, 6 to 13 times the half LSB, and the read error is -230 to +155 uV.

Cause. The switch releases its channel and overlap charge onto VOUT as it opens, 6.5 ns (ff_hot) to 9.8 ns (ss_cold) before P2V falls, which kicks VOUT by about 2.5 mV while the capacitor takes its 3.4 to 3.9 mV pedestal. C3 still joins V2 to n1 until P2V falls, so what OTA2 has not recovered of the kick by then passes into CA as charge (n1 is left 15 to 130 uV off at P2V), and the loop holds the filter's state off by that amount in every period. The read error follows from the same state error. The corners with the shortest time from the opening to P2V (tt and ff_hot, where the clock generator is fastest) show the largest shifts, and ss_cold, which has the most time, the smallest.

Fix. Not done here. The hold edge must either leave the kick time to decay before P2V falls or come after it (see the sweep), OTA2 must be resized to recover a 1 pF load within the phase, and OTA1 must hold n1's residual to about 15 uV at P2V (design review Y1 and Y2). The ADC's switch can also be made to inject less, with a smaller gate, balanced drivers or dummy halves, which is the ADC's side of the interface.

### The d_cosim sequencer delays the phases

Failure. The first runs of the bench used one d_cosim sequencer (sequencer_rtl) for both cores and read P2V falling 8.1 ns after the CLK pin rose at tt, against about 4 ns with the gate-level sequencer that the window bench uses, and the read error came out at +233 uV.

Cause. The adc_bridge, the Icarus process and the dac_bridge with its 1 ns edges put some nanoseconds between the CLK pin and GCLK that the gate netlist does not have, and the ADC's timing is set from the CLK pin, so the ADC's opening sat 3 to 4 ns further from P2V than in silicon.

Fix. The bench instantiates the gate-level sequencer once and connects both cores to its outputs. Its buffers carry the second core's load (BIAS_EN drives four OTA power-down gates and 40 fF of wire, GCLK only the clock generator's 45 kOhm input resistor), and it ran at 10 s/us at reltol 1e-3 against 20 s/us with d_cosim.

### reltol 1e-3 moves P2V by 1.3 ns

Failure. At the project's reltol of 1e-3 the bench read a held shift of -585 uV at tt and P2V falling 4.2 ns after the CLK rise, and at ss_cold the held difference jumped between -38 and +88 uV from one period to the next. At reltol 1e-4 the same deck reads -278 uV with P2V 5.5 ns after the CLK rise, and the period-to-period scatter falls to about 3 uV.

Cause. The clock generator's delays are RC ramps of 45 kOhm into 100 to 250 fF, and at reltol 1e-3 the time steps across them are long enough to move the threshold crossings by more than a nanosecond. The held shift depends steeply on the time from the ADC's opening to P2V, so the error doubles it.

Fix. The bench sets reltol 1e-4, as the rejection bench does, at three times the CPU time. The benches that place edges against the CLK pin at reltol 1e-3, the window bench among them, may carry the same error of about a nanosecond.
