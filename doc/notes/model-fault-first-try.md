# First try at the model's circuit fault

## Failure

The first fault planted for the model bench swapped the PMOS gate of the transmission gate (circuits/tgate.spice, `xmp A ON B VDD` in place of `xmp A ONB B VDD`), so that every gate also conducts in its opposite phase wherever its PMOS turns on. On a patched copy the model bench read a transistor gain at 50 kHz of -0.3226 dB at tt against the model's -0.2250 dB, an error of 0.098 dB, under the 0.2 dB of model_agreement (`signoff sim signoff/coobiq.toml model --corner tt` in a clone with the patch applied, both OTAs extracted). The other corners were not run.

## Cause

With its gate at 0 V, the wrongly driven PMOS conducts only while its source sits more than a threshold above ground. Around the 0.45 V signal ground that leaves it weak, so the NMOS of the correct phase still carries most of the charge and the loop only loses a little of each transfer. A fault that a row catches only by a margin of two at one corner is no test of the row.

## Fix

The planted fault is now tests/faults/cap_arrays_one_unit_short.patch, an off-by-one in scripts/cap_arrays.py that leaves every capacitor array one unit short of the count in its name, which the biquad and the model go by. On a patched copy, with the arrays regenerated, the model bench read -1.591 dB on the transistors against -0.222 dB from the model at ss_cold, an error of 1.37 dB (`signoff sim signoff/coobiq.toml model --corner ss_cold`). The model's own hand figure for the short arrays is -1.55 dB at 50 kHz with ideal OTAs.

## Later change

The model now reads the units that each array's subcircuit holds rather than the count in its name, and the fault is checked by the gain at 100 kHz (row gain_100k, on the 12 us response bench) rather than by model_agreement, whose bench runs the macro for 22 us. The rerun of the model bench at every corner cost about 11 CPU-minutes of the sign-off run (doc/notes/simulation-cost.md). The fault still moves the model's figures, since the model now sees the short arrays: pytest (test_planted_short_array_fault_moves_the_model) applies the patch to a copy of the generator and finds the model's gain at 100 kHz more than 1 dB lower. On the transistors the short arrays move the slow pole to about 0.928 at 0.057 rad, which the response measurement's fit finds by its wide search, because the search near the ratio set's pole leaves 175 uV rms on such a record (the first sign-off run after the fit was added, where the model bench still carried the fault, stopped there and the fault was not counted as caught).

Once the capacitor bank was drawn and the macro benches simulated its extraction, a patch of the netlist generator alone would have left the drawing, and so the simulated bank, unchanged. The fault now turns one unit of C1 into a dummy in the bank's placement table (coobiq/capbank.py), and its build regenerates both circuits/capbank.spice and the layout, so LVS stays clean while C1 holds four units. The model's gain at 100 kHz drops by about 1.9 dB with it.
