# Unknown READY and PRESET after power-up in simulation

## Cause

The first version cleared the counter and the READY flop with EN, through `always_ff @(posedge GCLK or negedge EN)`. In silicon that clear acts on the level of EN. In simulation it acts only on an edge of EN, and a bench that holds EN low from time zero gives none. The ngspice d_cosim bridge to Icarus sets every input to 0 before the Verilog processes start, so no edge ever reached these flops. GCLK does not run in power-down, so nothing else set them either.

Both views of the failure were seen. In the d_cosim view READY and PRESET stayed unknown, the bridge drove both low, and PRESET read 0 V from time zero through the whole first enable, although it must be high in power-down. The reset test (tb/sequencer_reset_tb.sv) reported `unknown_outputs = 2` for this version.

## Fix

The counter and the READY flop are now cleared by CLK_EN. EN low clears CLK_EN at once, so in silicon the outputs still return to power-down within a flip-flop reset delay (CLK_EN 0.38 ns, READY 0.61 ns and PRESET 0.64 ns after EN falls, gate netlist at tt). In simulation CLK_EN goes from unknown to 0 at the first CLK rising edge while EN is low, and that edge clears the flops. The release of the clear is also synchronous now, because CLK_EN rises on a CLK edge while GCLK is held low.

One limit remains in the d_cosim view. Until the first CLK rising edge with EN low, CLK_EN, READY and PRESET are unknown and the bridge drives them low. A bench must therefore start in power-down with CLK running for at least one period before EN rises. The reset test now reports `unknown_outputs = 0`.
