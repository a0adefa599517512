# Process sweep hang at ss_cold

## Failure

The first version of scripts/process_sweep.py ran its PMOS sweep at ss_cold for more than ten minutes without finishing, while every other corner took under a second.

## Cause

The deck set abstol to 1e-15 A, far below the off currents of the swept devices near VGS 0 at -20 C. Removing that setting alone made the sweep finish in under a second, so the tolerance was the cause. Why ngspice stalls rather than failing was not looked into.

## Fix

The deck keeps ngspice's default abstol and only tightens reltol to 1e-5. Each ngspice call has a 300 s timeout, so a stalled sweep ends the generator with an error instead of hanging the make target.
