# Clock-gate latch lost its clear in synthesis

## Cause

The clock gate of the sequencer is a latch that is transparent while CLK is low and is cleared by EN low, so that GCLK falls as soon as EN falls and not at the next low phase of CLK. When rtl/sequencer.sv was read with read_slang, the clear was folded into the latch's data and enable logic. The result was an sg13g2_dlhq_1 with an sg13g2_and2_1 on its data input and an sg13g2_nand2_1 on its gate, which is 28 transistors where one cleared latch is 20.

## Fix

scripts/sequencer_synth.tcl reads the RTL with Yosys's own SystemVerilog reader (read_verilog -sv). It keeps the clear as an asynchronous reset ($adlatch), and dfflibmap maps the latch onto one sg13g2_dllrq_1. The netlist now has four sg13g2_dfrbpq_1, one sg13g2_dllrq_1, one sg13g2_and2_1, one sg13g2_inv_1 and five sg13g2_buf_1 output buffers, 176 transistors in all.
