# First-stage switch fault did not move the power-down current

## Failure

The first planted power-down fault tied the gate of xm9, the first-stage switch under the mirror, to VDD. The powerdown bench at ff_hot (1.32 V, 105 C) still read 1.26 uA against the 2 uA limit, against 0.73 uA for the intact design, so the fault could not fail its row.

## Cause

In power-down the clock generator holds every phase low, so every switch on the inverting input of each OTA is open and the input floats. A probe of that run showed INN of OTA1 at 1.23 V, the tail at 1.319 V and xm9's drain at 0.1 mV. With INN that high xm1 is off, the mirror diode xm3 carries no current, and xm4 mirrors none. The tail current of xm5 has no path to VSS through xm2 either, so the first stage draws nothing even with xm9 on. xm9 is a second cut of a branch that the floating input already opens.

## Fix

The fault now ties the gate of xm10, the second-stage switch, to VDD. xm7 then drives 75 uA per OTA through xm6 whenever n2 is high, which it is in power-down. xm9 stays in the design, because the inverting input only floats high by leakage and a power-down that starts from another state must not rely on it.

The 1.26 uA and the node voltages come from the powerdown bench at ff_hot with the earlier patch applied, on the schematic, and from a probe of the same deck made outside CI. The 0.73 uA of the intact design comes from the same bench in the clean pass of `signoff run signoff/coobiq.toml --only faults` on 2026-12-25.
