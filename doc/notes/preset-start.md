# Outputs off signal ground after preset

## Failure

With the input at signal ground, VOUT's first sample one clock period after READY read -16.6 mV at tt (`signoff sim signoff/coobiq.toml offset --corner tt`, with the offset bench reading V1 and V2 after READY), and V1 -2.4 mV. The output then took about 4 us to come within 2 mV of signal ground, so the preset did not start the filter from signal ground as intended.

## Cause

The clock generator runs one phase 2 before READY rises, while both OTAs are still in unity gain. C2 sampled V1 in that phase, and V1 sits at VREF in preset, so C2 held C2 (VREF - VSG) and put it into CB in the first phase 1. That is 3/28 of 150 mV at V2. V1's share came from C3 passing V2's error on.

## Fix

C2 samples a1, the output plate of CA behind the series gate, instead of V1. In preset a1 is tied to VSG, so C2 takes signal ground, and in operation a1 equals V1 once the integration current has settled. The preset switches now open from a delayed copy of PRESET (45 kOhm and 250 fF, then three inverters), because PRESET falls on the clock edge that ends the preset's phase 2 and a1 must stay at VSG until P2E has fallen and C2 has sampled it.

Two more faults showed on the way, each in a run of the same offset bench at the four corners.

- The first delayed chain made presetb before presetd, so the series gate closed while the unity-gain switch and the VSG tie were still on. OTA1 then drove a1 through the series gate against the tie, and CA stored the wrong charge: V1 read -5.9 mV at tt and -10.3 mV at ff_hot one period after READY. The chain now makes presetd first and presetb from it, so the feedback switch opens before the series gate closes.
- The OTA-side plates of C1, C3 and C4 floated through preset and sat 0.15 to 0.3 V below ground when READY rose. C1 then kicked the input pin by several millivolts in the first phase 1. Each of these plates is now held at VREF by an NMOS switch while preset is high, so every capacitor that carries charge into the first period after READY starts from a defined level.

V1 moves by about 1.5 mV between its hold phase (phase 1) and its integrating phase, in steady operation as well, so the offset bench reads each output at the end of its own hold phase: V2 where P2E falls and V1 where P1E falls, at the first such edge one period or more after READY. The model reads from the netlist which level each switched capacitor samples in preset (the input, signal ground, or VREF where the plate meets an OTA output in unity gain), and starts from that state. With the old wiring it predicts the -16.1 mV start.

With the fix, the preset_start row reads 0.24 mV at tt, 0.03 at ss_cold, 0.26 at ss_hot and 0.38 mV at ff_hot (V1 -0.24 mV and V2 0.04 mV at tt) in the clean-clone CI run of 2026-12-26 (both OTAs from their extracted layout, the other blocks schematic), against the 1 mV that the row allows.
