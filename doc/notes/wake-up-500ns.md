# Wake-up within 500 ns

## Design

EN is synchronised by two flip-flops that EN low clears. The first samples EN on the rising CLK edge, as before. The second samples the first on the following falling edge, so CLK_EN rises half a period later while CLK is low. The clock-gate latch is transparent while CLK is low and opens as soon as CLK_EN rises, so the clock generator starts at once with phase 2 (GCLK low). The next rising CLK edge is the first rising edge of GCLK. It ends that phase 2, and the READY flip-flop, clocked by GCLK, raises READY and takes PRESET low on the same edge.

| Event | Time after the rising CLK edge that first samples EN high |
|---|---|
| first synchroniser stage set | 0 |
| CLK_EN rises, clock gate opens, phase 2 starts | 100 ns (falling edge) |
| first GCLK rising edge, phase 2 ends, READY rises, PRESET falls | 200 ns |

EN is asynchronous to CLK (5 MHz), so READY rises between 200 ns and 400 ns after EN, plus the gate delays. The latest case is an EN that just misses a rising edge, the earliest an EN that just meets one. The previous sequence, with both stages on the rising edge and two counted GCLK edges, took 600 to 800 ns.

PRESET still falls on a GCLK rising edge, which ends phase 2 and starts phase 1, so preset is released at the same point of the two-phase clock as before and the delayed preset in the clock generator keeps P1V and P2V clean. One phase 2 in preset is enough. P1V and P2V are held low throughout preset, so no integrator takes charge. That phase 2 charges c2 to V1, which c2 delivers in the first phase 1 after release, exactly as in running operation. c1, c3 and c4 are sampled or reset in that first phase 1 before they deliver in the next phase 2.

Two synchroniser stages are kept. The second samples half a period after the first, so a metastable first stage has 100 ns to resolve instead of 200 ns. That is still more than two orders of magnitude above the gate delays of the netlist (READY rises 1.1 ns after the bench's CLK source starts its edge, through the bench buffer, the clock gate and the READY flip-flop, at tt).

EN low still clears both synchroniser stages and the clock-gate latch directly. The READY flip-flop is cleared by CLK_EN, as before (see "Unknown READY and PRESET after power-up in simulation"), so every output returns to power-down within a flip-flop reset delay. The netlist is now three sg13g2_dfrbpq_1, one sg13g2_dllrq_1, one sg13g2_and2_1 and two sg13g2_inv_1 (one of them inverts CLK for the second stage), plus the five output buffers.

## Wake-up bench

The first stage samples on the rising edge, so the bench still brackets the worst phase with one enable 10 ns after and one 10 ns before a rising edge. The enable times are now written from that edge (3.05 us, the fixture's clock rising at 50 ns plus 15 periods) rather than as fixed numbers, and they must move with it if the first stage ever samples on the falling edge (review finding V8). Macro a reads the latest READY and macro b the earliest. The run ends at 4.2 us instead of 4.5 us, which still reads a READY up to 1.1 us after EN. The steps stay held to 1 ns.

## Results

From `signoff sim signoff/coobiq.toml wakeup --corner C --out build/h1-wakeup-C`, with the extracted OTA and the gate netlist of rtl/sequencer.sv as kit-cell transistors:

| Corner | EN to READY, latest phase (ns) | EN to READY, earliest phase (ns) | Bias error at READY (%) | OTA output error at READY (mV) |
|---|---|---|---|---|
| tt | 390.44 | 210.38 | 0.104 | 0.153 |
| ss_cold | 390.74 | 210.73 | 0.0018 | 0.0016 |
| ss_hot | 390.58 | 210.58 | 0.143 | 0.537 |
| ff_hot | 390.29 | 210.12 | 0.114 | 0.181 |

The limits are 500 ns (stretch row), 1 %, and 2 mV. The bench's EN comes 10 ns after the edge, so the latest phase in silicon is about 10 ns later than the table, near 401 ns. At every corner the reference read PRESET at the supply and READY below 0.01 mV at both measuring instants.

The errors at READY are no longer set by the settling from EN. Just before CLK_EN rises, macro b (110 ns after EN) is within 0.25 % and 0.19 mV at every corner (ss_hot is the worst). The clock generator's first phase 2 then switches c2 and c4 onto V1 and c3 onto V2, after they sat with floating plates through power-down. That steps V1 by about 100 mV for a few nanoseconds at tt, and what is read at READY is the tail of that step after the 100 ns phase. Both tested macros read the same errors to within 0.001 % and 0.001 mV, so the figures do not depend on the EN phase.

The other benches that use the sequencer, run on this RTL:

| Run | Figure | Limit |
|---|---|---|
| `signoff sim signoff/coobiq.toml settling --corner tt --samples 0 --out build/h1-settling` (RTL through d_cosim) | 10.80 us | at most 13 us |
| `signoff sim signoff/coobiq.toml supply --corner tt --out build/h1-supply` (gate netlist) | 228.58 uA | at most 600 uA |
| `signoff sim signoff/coobiq.toml powerdown --corner ff_hot --out build/h1-powerdown` (gate netlist) | 0.921 uA | at most 2 uA |

In the settling run (EN at 61 ns) the first phase 2 runs from 353.8 ns to 453.6 ns (P2E at half the supply) and READY rises at 453.3 ns, on the GCLK edge that ends it. V1 and V2 read 0.2985 V and 0.2998 V at READY, the preset level. The power-down current was 0.90 uA at ff_hot before the change. The inverter that clocks the second stage now also sees CLK in power-down, and the run splits the 0.921 uA into 0.592 uA with the clock stopped and 0.329 uA from the running clock.

`make logic-bench` reads checks = 9093, ready_rises = 273, failures = 0 and unknown_outputs = 0.

The enables later moved to the rising edge at 2.05 us and the run to 3.2 us, which reads the same figures to within 0.02 ns (doc/notes/simulation-cost.md).
