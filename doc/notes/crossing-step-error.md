# Transient error at a fast crossing

## Failure

At the crossing ff_hot_wcs (fast devices, 1.32 V, 105 C, worst-case passives) the resized OTAs' response and dcgain runs gave no figure. The posts' fit of the tones and the filter's slow mode left 27.2 uV rms on the response record and 22.4 uV rms on the dcgain record, above the 20 uV that coobiq/measure.py allows before it refuses a record (`make crossings`, 2026-12-26, at ebb0d9d with the schematic capacitor arrays). The same sizing's records passed the fit at the four corners of the sign-off run and at the other seven crossings.

## Cause

The residual of the response fit is not a tone. VOUT's samples where P2E falls step by -116 uV between 4.86 and 5.06 us and by -153 uV between 8.06 and 8.26 us, against smooth ramps on either side, and each step then decays with the slow mode, as a charge error of one period would. The steps do not fall at one output level or one phase of the tones. Rerunning the run folder's own deck with reltol 1e-4 in place of 1e-3 (same start-up file, same models) removed them: the fit then leaves 1.4 uV rms, and the gains read -3.014 dB at 100 kHz and -27.953 dB at 500 kHz. The steps are therefore the transient's own error at reltol 1e-3 in a few of the charge transfers, not the circuit's behaviour.

## Fix

The crossing's figures are taken from the reltol 1e-4 reruns, which are recorded in doc/corners.rst with the command that made them. The sign-off configurations keep reltol 1e-3 for the filter benches, because their records pass the fit at every corner, and the post keeps refusing any record whose residual says that it holds more than the tones and the slow mode, which is what caught this one.
