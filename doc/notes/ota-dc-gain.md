# OTA DC gain below the 70 dB budget

## Failure

The plan asks for at least 70 dB of open-loop gain at every corner and more than 60 dB over a 0.20 to 0.80 V output range at 1.08 V. The OTA reaches 55 to 57 dB with its output at 0.45 V.

| Corner | 0.25 V, before | 0.45 V, before | 0.65 V, before | 0.25 V, after | 0.45 V, after | 0.65 V, after |
|---|---|---|---|---|---|---|
| tt | 54.8 dB | 57.6 dB | 58.6 dB | 54.8 dB | 56.6 dB | 57.6 dB |
| ss_cold | 56.2 dB | 58.2 dB | 58.7 dB | 55.8 dB | 57.4 dB | 58.1 dB |
| ss_hot | 49.5 dB | 55.9 dB | 56.4 dB | 52.9 dB | 55.2 dB | 55.8 dB |
| ff_hot | 49.8 dB | 56.0 dB | 57.3 dB | 52.7 dB | 55.1 dB | 56.2 dB |

"Before" is the sizing with a 13 um xm6 and a 4.1 um mirror, "after" the resize for the saturation window (doc/notes/ota-saturation-window.md). Every figure is the gain at 1 Hz from an open-loop AC run of circuits/ota.spice with its bias cell, on the schematic, with 1.2 pF on the output and the output held at the stated level by a DC servo. The resize gives up 0.7 to 1.0 dB at the rest level, because xm6 now runs at a lower overdrive and its wider mirror has more drain conductance, and gains 3 dB at a 0.25 V output at the hot corners, where xm6 no longer nears the edge of saturation.

The deck, with the kit's osdi files loaded from .spiceinit, run as `ngspice -b gain.sp` for each corner library (mos_tt, mos_ss, mos_ff with res_ and cap_ typ, wcs, bcs), temperature, supply and output level:

    * ota open-loop gain, output held at 0.45 V by a dc servo, 1.2 pF load
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
    .temp 27
    .include circuits/bias.spice
    .include circuits/ota.spice
    vdd vdd 0 1.20
    vref inp 0 0.30
    iiref iref 0 10u
    xbias vdd 0 iref vbp bias
    xota vdd 0 vbp inp inn out vdd ota
    cload out 0 1.2p
    * the servo follows the output at dc only, so inn carries the ac drive alone
    rservo out slow 1g
    cservo slow 0 1
    eservo inn shifted slow 0 1
    vac shifted 0 dc -0.15 ac 1
    .control
    op
    ac dec 5 1 1e3
    let gain_db = vdb(out)[0]
    print gain_db
    .endc
    .end

The DC source in vac is 0.30 V minus the output level (-0.15 V for 0.45 V).

## Cause

The NMOS devices of sg13_lv have a low intrinsic gain. Drain conductance is set by drain-induced barrier lowering rather than channel-length modulation, so gds/ID hardly falls with length and rises steeply as VDS drops. With VDS between 0.3 and 0.45 V, which is where the first-stage output and the 0.45 V signal ground put xm4 and xm6, gm/gds is about 20 at L = 0.5 um, 28 at 1 um, 34 at 2 um, 42 at 4 um and 51 at 8 um. The PMOS devices are better (gds/ID of 0.12 1/V at L = 1 um). Both stages of this topology are therefore limited by an NMOS device.

## Attempts

1. Weak-inversion sizing with long devices (xm1 at 2 um and 80 um wide, mirror at 8 um, xm6 at 4 um) reached 68.4 dB at tt and 65.3 dB at ff_hot. Its second pole fell to about 25 MHz, so it could not meet the 30 MHz bandwidth and 60 degree phase margin together.
2. The sizer was asked for the highest worst-corner gain with every other range held. With devices kept in strong enough inversion for the square law (0.12 V overdrive), it found 57 to 58 dB for every set of lengths tried (input pair 1 or 2 um, mirror 2 to 8 um, xm6 0.5 to 2 um).
3. An 8 um mirror gained about 1 dB but put the mirror pole near 11 MHz, below the unity-gain frequency. The bandwidth fell from 36 to 20 MHz and the phase margin at ff_hot to 51 degrees.

## Resolution

The sizer's gain floor is 55.5 dB at the rest level and 40 dB at the range ends. With both ends of the output range held in saturation, 56 dB left no sizing (doc/notes/ota-saturation-window.md). Reaching 70 dB needs a change of topology, such as an NMOS cascode in the second stage or a gain-boosted mirror, and a bias line for it.

## Effect on the filter's DC gain

At DC the band-pass node V1 settles to -V2/A2, and the damping capacitor C4 then takes C4 V2 / A2 from the first integrator's charge balance. The DC gain becomes C1 / (C3 - C4/A2 + (C1 + C3 + C4)/(A1 A2)), an error of about -(C4/C3)/A2 = -1.2/A2. A1 enters only in the product A1 A2.

| Corner | Predicted DC gain error, before | After |
|---|---|---|
| tt | -0.014 dB | -0.015 dB |
| ss_cold | -0.013 dB | -0.014 dB |
| ss_hot | -0.017 dB | -0.018 dB |
| ff_hot | -0.017 dB | -0.019 dB |

The prediction takes each corner's gain at 0.45 V for both OTAs. `signoff sim signoff/coobiq.toml dcgain --corner tt` on the schematic with the resized OTA reads -0.0154 dB at tt, against -0.015 dB predicted. A DC gain above the ratio C1/C3 cannot come from finite gain, which always lowers it. At 100 kHz the integrator leak of about (1/β)/A per clock, 1.5/A for the first integrator and 1.1/A for the second, lowers Q by about 2 % and the gain by about 0.2 dB, a hand estimate and not a simulation.
