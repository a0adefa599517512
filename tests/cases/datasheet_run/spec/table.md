| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 100 kHz | at least -3.4, at most -2.6 | -3.1 | dB | ff_hot | -3.1 | -2.95 | met on the schematic |
| gain at 100 kHz under mismatch | at least -3.4, at most -2.6 | -3.05 | dB | tt sample 3 | -3.05 | -2.99 | met on the schematic |
| DC gain | at least -0.1, at most 0.1 | -0.03 | dB | tt | -0.03 | -0.01 | met on the schematic |
| untrimmed output offset, mean magnitude plus three sigma | at least -30, at most 30 | -11.2 | mV | tt, 3sigma of 10 samples | -11.2 | 10.6 | met on the schematic |
| enable to ready | at most 1000 | 800 | ns | ss_cold | 780 | 800 | met on the schematic |
| power-down current | at most 2 | 0.9 | uA | ff_hot | 0.9 | 0.9 | met on the schematic |
| gain at 500 kHz | at most -25 | -27.5 | dB | ff_hot | -28.3 | -27.5 | met on the schematic |
| step settling from ready | at most 13 | 11 | us | tt | 11 | 11 | met on the schematic |
| model gain at 50 kHz against the transistors | at most 0.2 | 0.03 | dB | ss_cold | 0.01 | 0.03 | met on the schematic |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack | at least 0 |  | ns |  |  |  | not measured |
| input-referred noise, model estimate | at most 200 | 115.4 | uVrms | ff_hot | 109.8 | 115.4 | met on the schematic (stretch) |
| worst switch time constant | at most 5 |  | ns |  |  |  | not measured |
| VDD to VOUT in band | at least 46.23 | 46.9 | dB | tt | 46.9 | 47.11 | met on the schematic |
