# Second-stage driver leaves saturation at the low end of the swing

## Failure

The operating-point check holds every OTA device to 50 mV of saturation margin. With the output at 0.25 V, the low end of the signal range, xm6 (the second-stage NMOS driver) has -1.5 mV at ss_hot, 3.0 mV at ff_hot, 48.7 mV at tt and 72.6 mV at ss_cold. These figures come from the opcheck runs of the clean pass of `signoff run signoff/coobiq.toml --only faults` on 2026-12-25, on the schematic. At 0.30 V and 0.45 V output every device keeps at least 50.2 mV.

When the OTA cell landed, the row ota_saturation was narrowed to the 0.30 V and 0.45 V outputs, so the ends of the range were printed but judged by no row.

## Cause

The sizer chose xm6's saturation voltage for an output at signal ground. At 105 C its saturation voltage rises, and with xm10 in series below its source only about 0.24 V is left across xm6 at a 0.25 V output.

## Fix

Not made yet. The ends of the range are judged again by their own row, ota_swing_saturation, with the same 50 mV limit, and the row is listed in signoff/pending. A lower saturation voltage for xm6 (wider, or less second-stage current) is the way to meet it, and the sizer's range for xm6 must then hold at a 0.25 V output at the hot corners. THD at typical, which drives the output to 0.25 V, still meets its row at -63.1 dBc.
