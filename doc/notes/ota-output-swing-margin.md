# Second-stage driver leaves saturation at the low end of the swing

## Failure

The operating-point check holds every OTA device to 50 mV of saturation margin. With the output at 0.25 V, the low end of the signal range, xm6 (the second-stage NMOS driver) had -1.5 mV at ss_hot, 3.0 mV at ff_hot, 48.7 mV at tt and 72.6 mV at ss_cold. These figures come from the opcheck runs of the clean pass of `signoff run signoff/coobiq.toml --only faults` on 2026-12-25, on the schematic, and -1.5 mV and 3.0 mV were seen again with `signoff sim signoff/opcheck.toml opcheck --corner ss_hot` and `--corner ff_hot` before the resize. At 0.30 V and 0.45 V output every device kept at least 50.2 mV.

## Cause

The sizer chose xm6's saturation voltage for an output at signal ground only, and took it as max(overdrive, 0.1 V) from the square law. At 105 C xm6's saturation voltage rises, and with xm10 in series below its source only about 0.24 V is left across xm6 at a 0.25 V output. The square-law figure also read 14 to 33 mV away from the kit's vdss.

## Fix

The sizer now subtracts the kit's own vdss, taken from the process sweep, and holds every device in saturation at the four output levels of the check (0.25, 0.30, 0.45 and 0.65 V) at every corner, as ranges. xm6 is more than twice as wide per unit of current and runs at a lower overdrive, xm4's margin is judged at the first-stage output that each end of the range needs, and the power-down switches are wider so that they drop less. The trade-off between xm6 at the low end and xm4 at the high end is described in doc/notes/ota-saturation-window.md.

| Corner | ota_saturation (0.30 and 0.45 V) | ota_swing_saturation (0.25 and 0.65 V) | Binding device |
|---|---|---|---|
| tt | 140.7 mV | 89.9 mV | xm6 at 0.25 V |
| ss_cold | 112.6 mV | 110.7 mV | xm6 at 0.25 V, xm5 at 112.5 mV |
| ss_hot | 102.4 mV | 51.6 mV | xm6 at 0.25 V |
| ff_hot | 63.6 mV | 52.8 mV | xm6 at 0.25 V, xm4 at 0.65 V with 55.5 mV |

Figures from `signoff sim signoff/opcheck.toml opcheck --corner CORNER` on the schematic of the resized OTA. Both rows hold at every corner, with less than 3 mV to spare at the hot corners.
