# Filter gain read high at the output sampling edge

## Failure

The dcgain bench read the DC gain 0.023 to 0.053 dB high, and the response bench read its tones 0.02 to 0.05 dB above the z-domain response of the netlist's own ratio set. The OTA's finite gain predicts about -0.015 dB at DC, so the excess used half of the 0.1 dB DC budget and moved with process and supply.

## Cause

The filter benches read VOUT where P2 falls through half its high level. At that instant the switch that connects C3 to V2 (xs3b in the biquad) is releasing its channel charge onto the output. Its NMOS turns off as P2 falls, and its PMOS only when P2B rises one inverter delay later, so the sample sees the electrons of the NMOS channel and not yet the holes of the PMOS. The NMOS channel charge follows VDD - V2 - Vtn, so the dip is deeper at a low output than at a high one. At tt it is 3.5 mV with the output near VSG - 0.1 V and 2.0 mV near VSG + 0.1 V, and the 1.5 mV difference over the 0.2 V step reads as +0.066 dB. OTA2 restores the output within about 3 ns, before phase 1 integrates, and C3 took its charge when P2V fell, so the state of the filter is not disturbed. Only the reading is.

The dcgain waveforms at each corner were read a second time with VOUT taken 3 ns before the P2 fall, ahead of the early phase edges, and with the input taken at the P1E fall as before. The same figures result with 5 or 10 ns.

| Corner | Read at the P2 fall | Read 3 ns before | Difference |
|---|---|---|---|
| tt | +0.050 dB | -0.016 dB | 0.066 dB |
| ss_cold | +0.023 dB | -0.016 dB | 0.040 dB |
| ss_hot | +0.025 dB | -0.020 dB | 0.045 dB |
| ff_hot | +0.053 dB | -0.018 dB | 0.071 dB |

The reading swings by about 0.1 dB within 2 ns of the edge (at ff_hot +0.053 dB at the crossing, +0.088 dB 0.5 ns later, -0.007 dB 3 ns later), which no property of the filter could do.

## Block bench

The excess bench runs the macro core without the sequencer (bias, clock generator and biquad on the schematic, input through the 5 kOhm and 20 pF prefilter, 1 pF on VOUT). PRESET is released 0.2 ns after a rising clock edge at 650 ns. The input sits at VSG - 0.1 V and steps to VSG + 0.1 V at 4.05 us, and the run ends at 8.5 us. Its post step fits the charge that each integrator moves per clock, in unit capacitors, against the samples of VIN at the P1E fall and of V1 and V2 held at the end of phase 2. CA and CB are taken as 32 and 28 units. It also fits the output read at the P2 fall against the held output. One run takes about 20 s of CPU at tt.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| c1_units | 4.980 | 4.970 | 4.968 | 4.970 |
| c3_units, held output | 4.992 | 4.985 | 4.984 | 4.977 |
| c3_units_at_p2_fall | 4.953 | 4.963 | 4.951 | 4.940 |
| charge_gain_db, c1 over c3 held | -0.021 | -0.027 | -0.028 | -0.011 |
| charge_gain_at_p2_fall_db | +0.047 | +0.007 | +0.027 | +0.058 |
| edge_slope_pct | 0.78 | 0.41 | 0.66 | 0.75 |
| edge_error_db | 0.067 | 0.036 | 0.057 | 0.065 |
| pin_loss_pct | 0.67 | 0.75 | 0.76 | 0.61 |
| lead_p1_ns | 1.80 | 2.52 | 2.43 | 1.36 |
| lead_p2_ns | 1.76 | 2.49 | 2.34 | 1.33 |

The edge error is a straight-line fit over the output range that the run reaches (about VSG - 85 mV to VSG + 75 mV). A reading on the edge moves by roughly 0.01 dB for every 0.1 ns of sample time, so the block bench and the dcgain bench agree only to about 0.01 dB (0.057 against 0.045 dB at ss_hot). The fit's residual is about 0.2 % of the charge per clock, so the fitted units carry a few hundredths of a dB of uncertainty. A run at reltol 1e-4 was tried and stopped on the operating point ("timestep too small"), so every figure here is at the project's reltol of 1e-3.

With the switch at half its width (wn 1 um, wp 2 um, in a scratch copy of the biquad that is not kept), the edge slope at tt fell from 0.78 % to 0.35 % and the held charge ratio stayed within 0.004 dB.

The other candidates were ruled out as follows:
- The early phases lead at every corner (P1E before P1 and P2V before P2 by 1.3 to 2.5 ns).
- Input sampling is consistent. The pin step read at the P1E fall changes by at most 0.02 % when it is read up to 3 ns earlier. C1 loads the prefilter like an 800 kOhm resistor to VSG, so the pin step is 0.6 to 0.8 % below the source step, but the specification measures the gain at the pin.
- The kit's cap_cmim has no voltage coefficient (area and perimeter capacitance and temperature coefficients only), and at DC C1 and C3 carry the same voltages.
- Plate parasitics and level-dependent injection at the virtual ground would show in the fitted c1 against c3, which agree within 0.35 % at every corner. The output read at the P2 fall moves c3 by 0.45 to 0.8 %.

## Figure for the model

No circuit was changed. What is left once the output is read ahead of the P2 edges is -0.016 to -0.020 dB at DC, which is the finite-gain error. At tt the response bench read -2.925 dB at 100 kHz and -27.857 dB at 500 kHz at the P2 fall, against -2.997 dB and -27.924 dB read 3 ns before and -2.948 dB and -27.904 dB from the z-domain response. The model must predict the gains read ahead of the edges.

## Fix

The filter benches (response, dcgain, offset, thd, settling) now save the early phase 2 and coobiq/measure.py reads VOUT where P2E falls, which is where the next stage must sample it. The port table of the README gives the output's valid window as ending at that edge, and notes the dip of 2 to 4 mV for about 3 ns after P2 falls. After the change, `signoff sim signoff/coobiq.toml dcgain --corner tt --samples 0` read -0.014 dB on the schematic (against +0.050 dB before). The figures of every corner come from the whole sign-off run and are in the README.

## Runs

All runs are on the schematic with `signoff sim` and `--samples 0`, from a configuration that includes signoff/coobiq.toml and adds the excess bench. The post step of the excess bench is `python3 -m coobiq.charge $SIGNOFF_DIR/wave.txt --from 1.2e-6 --vsg $SIGNOFF_VSG`. Run again on the stored waveforms of the four corners, it prints the same figures as the runs did. The excess bench was run at all four corners, and the dcgain bench at all four. The response bench was run at tt only. The second reading of the dcgain and response waveforms and the half-width switch were made with short scripts and a scratch copy of the circuits that are not kept.
