# Logic bench check before the first falling edge

## Failure

With the second synchroniser stage moved to the falling CLK edge, `make logic-bench` read failures = 1. The one failing check came at 150 ns, in the first CLK high phase, where CLK_EN, PRESET and READY were unknown while EN was low.

## Cause

The bench holds EN low from time zero, so EN gives the flip-flops no edge to clear on (see "Unknown READY and PRESET after power-up in simulation"). The second stage now leaves its unknown state at its own first clock edge with EN low, which is the first falling CLK edge at 200 ns, and READY follows it through its clear from CLK_EN. The check at 150 ns came before that edge. In silicon EN low clears both stages at once, so this is a limit of the simulation only.

## Fix

The self-checking bench starts its mid-phase checks after the first CLK period, and the reset test waits for one rising and one falling CLK edge with EN low before it samples the outputs. `make logic-bench` then read failures = 0 and unknown_outputs = 0.

In the d_cosim view the bridge drives the unknown CLK_EN and READY low and PRESET high, as before. A bench must start with one rising CLK edge while EN is low, which clears the first stage. The second stage then copies that cleared stage at the next falling edge, whatever EN does by then, and READY is cleared with it. The long benches enable at 60 ns, after the first rising edge at 50 ns, so CLK_EN leaves its unknown state at 150 ns and the sequence starts at the rising edge at 250 ns.
