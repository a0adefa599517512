# Power grid too wide for the first floorplans

The first runs of the sequencer through the OpenROAD flow (make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk, now make flow-bench) stopped in the power grid stage, 2_4_floorplan_pdn. With a 45 um core the error was PDN-0185, "Insufficient width (44.64 um) to add straps on layer TopMetal1 ... with total strap width 40.0 um and offset 13.6 um". With a 55 um core the same error came back for TopMetal2, on the 52.92 um height that the rows had been snapped to.

## Cause

The platform's grid puts a VDD and a VSS stripe on TopMetal1 (vertical) and on TopMetal2 (horizontal), 2.2 um wide at a 75.6 um pitch and 13.6 um from the core edge. pdngen needs room for one whole pair, so the core must be at least 13.6 + 40.0 = 53.6 um wide and high, counted after the core is snapped to whole sites (0.48 um) and rows (3.78 um).

## Fix

flow/config.mk sets a 95 um die with a 60 um core (17.5 um margins for the ring), which snaps to 59.52 um by 56.70 um. The platform's grid is kept as it is. The core holds the 8 synthesised cells at 7 % utilisation, so a longer count still fits.
