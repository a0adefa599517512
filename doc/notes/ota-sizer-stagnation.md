# Sizer stagnation with CR 1.0

## Failure

With Table I's settings of "Metaheuristics Based CMOS Two-Stage Comparator Optimization" (NP 10, CR 1.0, F 0.85), the differential evolution stopped short of known minima. On a 4-dimensional sphere shifted to (1.5, -2, 0.5, 3) it froze at a cost of 0.14 and did not move in 1000 generations. On the sphere restricted to x0 + x1 >= 1 it stopped at 0.71 instead of 0.5. The OTA sizing depended on the seed, with areas from 156.1 to 192.0 um2 over seeds 1 to 5 in 400 generations.

## Cause

With CR 1.0 every trial is the whole mutant, a + F (b - c). Once two members coincide, the trial drawn with them as b and c is an exact copy of a. Copies breed further copies, and a population of ten collapses onto a point that is not the minimum. The fail strategy drops trials rather than repairing them, which makes the population shrink faster still.

## Fix

CR is 0.9, so about one coordinate in ten comes from the target and copies stop. NP and F keep their Table I values. Over seeds 1 to 5 the OTA area then ends within 141.41 to 141.51 um2 in 400 generations. NP 20 with CR 1.0 also converged on the test functions but still spread from 142.6 to 157.4 um2 on the OTA. pytest runs the shifted sphere, Rosenbrock's function and the restricted sphere with the settings in coobiq/ota_targets.toml.
