# OTA DC gain below the 70 dB budget

## Failure

The plan asks for at least 70 dB of open-loop gain at every corner and more than 60 dB over a 0.20 to 0.80 V output range at 1.08 V. The chosen OTA reaches 55.9 to 58.2 dB with its output at 0.45 V.

| Corner | DC gain at 0.45 V | At 0.20 V | At 0.80 V |
|---|---|---|---|
| tt | 57.6 dB | | |
| ss_cold | 58.2 dB | 54.1 dB | 57.1 dB |
| ss_hot | 55.9 dB | 41.7 dB | 52.9 dB |
| ff_hot | 56.0 dB | | |

At tt the gain is 54.8 dB at 0.25 V and 58.6 dB at 0.65 V, the ends of the THD test's swing. All figures are from open-loop AC runs of circuits/ota.spice with 1.2 pF on the output and the output held at the stated level by a DC servo loop.

## Cause

The NMOS devices of sg13_lv have a low intrinsic gain. Drain conductance is set by drain-induced barrier lowering rather than channel-length modulation, so gds/ID hardly falls with length and rises steeply as VDS drops. With VDS between 0.3 and 0.45 V, which is where the first-stage output and the 0.45 V signal ground put xm4 and xm6, gm/gds is about 20 at L = 0.5 um, 28 at 1 um, 34 at 2 um, 42 at 4 um and 51 at 8 um. The PMOS devices are better (gds/ID of 0.12 1/V at L = 1 um). Both stages of this topology are therefore limited by an NMOS device. The first stage reaches about 33 and the second about 24.

## Attempts

1. Weak-inversion sizing with long devices (xm1 at 2 um and 80 um wide, mirror at 8 um, xm6 at 4 um) reached 68.4 dB at tt and 65.3 dB at ff_hot. Its second pole fell to about 25 MHz, so it could not meet the 30 MHz bandwidth and 60 degree phase margin together.
2. The sizer was asked for the highest worst-corner gain with every other range held. With devices kept in strong enough inversion for the square law (0.12 V overdrive), it found 57 to 58 dB for every set of lengths tried (input pair 1 or 2 um, mirror 2 to 8 um, xm6 0.5 to 2 um).
3. An 8 um mirror gained about 1 dB but put the mirror pole near 11 MHz, below the unity-gain frequency. The bandwidth fell from 36 to 20 MHz and the phase margin at ff_hot to 51 degrees.

## Resolution

The sizer's gain floor is 56 dB at the rest level and 40 dB at the range ends, which is what the other ranges allow. Reaching 70 dB needs a change of topology, such as an NMOS cascode in the second stage or a gain-boosted mirror, and a bias line for it.

A hand estimate, not a simulation, gives the effect on the filter. Each integrator leaks by about (1/β) / A per clock, 1.5 / A for the first and 1.1 / A for the second. At 56 dB that lowers Q by about 2 % and the 100 kHz gain by about 0.2 dB, against the plan's 0.05 dB, and leaves the DC gain error below 0.02 dB. The filter model should take the measured gain at each corner.
