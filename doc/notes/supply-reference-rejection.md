# Supply and reference rejection

The macro is single-ended, so ripple on its VDD, VREF and VSG pins reaches VOUT by three routes. VREF is in series with both OTAs' non-inverting inputs and sets the level at which every sampling plate is referred, so its ripple passes through the loop much like the OTAs' own input noise and cannot be rejected by the macro. VSG reaches VOUT through the switched plates of C1, C2, C3 and C4. VDD reaches VOUT through the OTAs and the switches. Ripple near the 5 MHz clock or one of its multiples folds into the band when the filter samples, and the ADC cannot tell it from signal.

## Bench

The rejection bench (benches/rejection.sp) runs the whole macro with the RTL sequencer. The input is held at the DC level of VSG through the 5 kOhm and 20 pF prefilter, and VOUT carries the 1 pF ADC load. Ripple sources are placed in series with the macro's own VDD, VREF and VSG pins, so the kit buffers for CLK and EN stay on the clean bench supply and the input source stays at the clean VSG level. Every tone runs from time zero. VOUT is read once a period where P2E falls, as in the other filter benches, and the ripple on each pin is fitted from the pin's own waveform, so a tone that the deck did not apply fails the measurement instead of reading as high rejection.

| Source | Amplitude | Frequency | Seen at VOUT |
|---|---|---|---|
| VDD | 10 mV | 25 kHz | 25 kHz |
| VDD | 10 mV | 5.05 MHz | 50 kHz (alias) |
| VSG | 2 mV | 75 kHz | 75 kHz |
| VREF | 2 mV | 100 kHz | 100 kHz |

Every frequency seen at VOUT is a multiple of 25 kHz, so the 40 us window from 16 to 56 us holds whole periods of each, and one least-squares fit of the four tones with a DC term (coobiq/rejection.py, built on the readers and tone fit of coobiq/measure.py) separates them. The run is 56.2 us long. VREF is placed at 100 kHz, where its transfer is largest in the band. Each figure is the source amplitude over the VOUT amplitude in dB, so it is positive when VOUT carries less ripple than the pin, and it is printed as `psrr_vdd_inband_db`, `psrr_vdd_clock_db`, `rejection_vref_db` and `rejection_vsg_db`.

Second-order products of the tones land on the grid too (VDD's second harmonic on 50 kHz, VREF less VSG on 25 kHz). The empty bins from 125 to 200 kHz read 0.03 to 0.29 uV in the three corner runs below, against 44 to 367 uV for the VDD tones. On the circuits as they stood before the preset change (and with an earlier plan that put the clock tone at 5.075 MHz and VSG at 50 kHz), a copy of the deck with the VREF and VSG ripple set to zero read the VDD tones at VOUT within 0.07 % in band and 0.3 % near the clock of the full deck, both at reltol 1e-4.

The filter's start-up transient decays by about 0.918 a period. Moving the window's start from 14 to 16 us moved no figure by more than 0.05 dB at any of the three corners, and a start at 12 us moves the VDD figure in band by up to 0.17 dB.

The deck sets reltol to 1e-4 in place of the project's 1e-3. The VDD tones reach VOUT as tens of microvolts on 0.45 V, and at 1e-3 they read 0.6 dB off in band and 3.3 dB off near the clock against the same deck at 1e-4 (tt, on the earlier circuits and plan). On the present circuits a copy of the deck at reltol 1e-5 read 46.95 dB in band and 32.13 dB near the clock at tt, within 0.06 dB of the 1e-4 figures below, and the VREF and VSG figures within 0.002 dB.

## Limits

The ADC has 12 bits over the 0.4 V output range (0.25 to 0.65 V), so one LSB is 97.7 uV. Ripple at VOUT is held below half an LSB (48.8 uV amplitude), and the supply carries 10 mV of ripple.

| Row | Figure | Limit | Derivation |
|---|---|---|---|
| psrr_vdd | rejection.psrr_vdd_inband_db | at least 46.23 dB | 20 log10(10 mV / 48.8 uV) |
| psrr_vdd_clock | rejection.psrr_vdd_clock_db | at least 46.23 dB | the same, because the alias lands in the band |
| rejection_vref | rejection.rejection_vref_db | -6.04 to -5.24 dB | charge equations -5.64 dB at 100 kHz, within 0.4 dB |
| rejection_vsg | rejection.rejection_vsg_db | 3.05 to 3.85 dB | charge equations 3.45 dB at 75 kHz, within 0.4 dB |

VREF and VSG ripple cannot be rejected by the macro's structure, so their rows hold the transfer that the capacitor ratios set. The charge equations of the ratio set (CA 32, CB 28, C1 = C3 = 5, C2 3, C4 6 units, with VREF and VSG sampled at the end of each phase) give these transfers to VOUT with the input held at the DC level of VSG. The tolerance is the 0.4 dB that the specification allows the signal gain at 100 kHz, because the same loop, OTA gain and settling carry both. The rows are two-sided, so a pin that is not connected, or a ripple that never reaches the loop, also fails.

| Frequency | VIN to VOUT | VREF to VOUT | VSG to VOUT |
|---|---|---|---|
| 25 kHz | 0.00 dB | -4.07 dB | -11.88 dB |
| 50 kHz | -0.19 dB | +1.88 dB | -6.06 dB |
| 75 kHz | -1.10 dB | +4.71 dB | -3.45 dB |
| 100 kHz | -2.95 dB | +5.64 dB | -2.80 dB |
| 500 kHz | -27.90 dB | +0.90 dB | -13.91 dB |

All rows run at tt, ss_cold and ss_hot, where the OTAs have the least headroom. At the slow corners the two 10 mV VDD tones together take the macro's supply down to 1.06 V at their common peaks, 20 mV below the specified minimum.

## Ripple and noise allowed on VREF and VSG

The datasheet states what VREF and VSG may carry so that each keeps VOUT within half an LSB. The allowed in-band ripple is 48.8 uV over the largest in-band transfer of the charge equations, raised by the rows' 0.4 dB. For noise, each pin's contribution at VOUT from 0 to 500 kHz is held to half an LSB rms (48.8 uVrms). With both pins at that level, the noise stretch row's budget of 200 uVrms over 0 to 500 kHz grows to sqrt(200^2 + 2 x 48.8^2) = 211.6 uVrms, or 0.5 dB. The allowed density is 48.8 uVrms over the square root of the integral of the squared transfer from 0 to 500 kHz, again raised by 0.4 dB. It assumes noise that is white below half the clock frequency (2.5 MHz) and filtered above it, because noise above 2.5 MHz folds into the band once for every image.

| Pin | Largest in-band transfer | In-band ripple allowed | Noise bandwidth, 0 to 500 kHz | Noise density allowed |
|---|---|---|---|---|
| VREF | +5.64 dB at 100 kHz | 24.4 uV amplitude | 949 kHz | 47.9 nV/rtHz |
| VSG | -2.80 dB near 99 kHz | 64.3 uV amplitude | 93.5 kHz | 152 nV/rtHz |

The noise bandwidth of VREF exceeds the 500 kHz span because its transfer stays above 0 dB from 40 to 500 kHz. VREF ripple between 100 and 500 kHz also reaches VOUT at up to +5.67 dB.

## Results

The figures come from `signoff sim signoff/coobiq.toml rejection --corner C` at each corner C, with the rejection bench and its four rows added to that configuration, on the circuits that start both outputs at signal ground after preset. The OTA was simulated from its extracted layout and the other blocks from their schematics. CPU time is ngspice's total analysis time for the 56.2 us run.

| Figure | Limit | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| psrr_vdd_inband_db | at least 46.23 | 46.90 | 47.11 | 46.61 |
| psrr_vdd_clock_db | at least 46.23 | 32.13 | 33.12 | 28.70 |
| rejection_vref_db | -6.04 to -5.24 | -5.75 | -5.74 | -5.71 |
| rejection_vsg_db | 3.05 to 3.85 | 3.49 | 3.48 | 3.50 |
| CPU time | | 625 s | 693 s | 573 s |

The VDD rejection in band is met with 0.38 dB to spare at ss_hot. The VDD rejection near the clock is missed at every corner run: 10 mV at 5.05 MHz leaves 247 uV at tt, 221 uV at ss_cold and 367 uV at ss_hot on VOUT at 50 kHz, that is 2.5 to 3.8 LSB. Ripple at the clock frequency enters the single-ended OTAs and switches as it would enter the signal, and once sampled it cannot be filtered. The row stands in signoff/pending until the fully differential version, where the supply couples in common mode. Until then, ripple on the supply near 5 MHz must be held to about 1.3 mV (17.5 dB below 10 mV at ss_hot) for VOUT to stay within half an LSB. Ripple near the clock's multiples was not run.

ff_hot was not run.

## Shorter record

To fit the sign-off run's CPU budget the deck now runs for 42.2 us at reltol 3e-4, and its window of one whole 25 kHz period starts at 2 us, with the filter's slow ringing after READY fitted together with the tones (`--settling`) instead of waited out until 16 us. The sample rate is the bench's clock frequency (`--clock`), because at ss_cold the ripple moves the phase edges by a few hundred picoseconds and the rate measured from the window's ends put the clock tone's alias 25 Hz off its bin. A window shorter than one 25 kHz period reads the in-band figure up to 25 dB off, because the tones' products then leak into the fit. Tones three times larger (30 mV and 6 mV) at reltol 1e-3 read within 0.08 dB at tt but 1.77 dB low in band at ss_cold and 0.44 dB low at ss_hot, where the supply's common peaks fall 60 mV below 1.08 V, so the deck keeps 10 mV and 2 mV. In the clean-clone CI run at a647290 the rows read:

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| psrr_vdd_inband_db | 47.23 | 47.15 | 46.61 |
| psrr_vdd_clock_db | 32.18 | 33.14 | 28.70 |
| rejection_vref_db | -5.74 | -5.74 | -5.71 |
| rejection_vsg_db | 3.48 | 3.49 | 3.50 |
| CPU time | 428 s | 392 s | 378 s |

The in-band figure at tt is 0.32 dB above the 1e-4 run's, and every other figure within 0.05 dB (doc/notes/simulation-cost.md).
