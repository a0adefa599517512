# Capacitor bank layout, first cut

## Cross coupling of the first drawing

### Failure

The first drawing passed DRC and LVS at once, but its extraction put 3.3 fF between CB's bottom plate and CA's top plate, about 0.065 of the bank's mean unit (51.4 fF at tt), and 0.4 to 0.7 fF between the other arrays' bottom plates and CA's top plate. Every such capacitance is charge into a virtual ground that no ratio accounts for, and the project's row allows 0.01 of a unit.

### Cause

Magic's extraction of the kit (ihp-sg13g2-extract.tech) reaches 8 um from an edge (sidehalo 8). Three paths lay within it:

- The top-plate buses of each channel ran on Metal3 1.8 um beside the Metal5 bottom plates of the row below, whatever arrays those plates belong to.
- The bottom-plate buses of each channel ran 2 um beside the top plates of the row above.
- Neighbouring units were 0.63 um apart, and CA and CB alternate along every row, so each CA unit faces two CB units. Two bare cmim PCells 8.2 um apart (`magic` on a two-unit GDS) extract 0.020 fF from one's bottom plate to the other's top plate, 0.007 fF at 10.2 um and nothing at 14.2 um.

A VSS line on Metal5 between the columns did not lower the extracted figure at all, so it was not kept.

### Fix

A VSS guard line on Metal3 now parts each bus group from the plates beside it, and Metal4 covers tied to the shield lie over both bus groups between the straps, so the extraction sees the buses screened from the plates. The columns were spread to an 11.2 um pitch. The largest coupling is now 0.31 fF (CB's bottom plate into CA's top plate), 0.0061 of a unit at tt and 0.0068 at ff_hot, where the unit is smallest. Along the way the figure read 1.8 fF with the guard lines alone, 1.3 fF at an 8.2 um pitch, 0.95 fF with the covers added, and 0.42 fF at 10.2 um.

## Shield via on a spine

### Failure

With the column pitch raised to 14.2 um for a trial, LVS reported the ports C3_T and VSS shorted.

### Cause

The Via3 that joins the Metal3 and Metal4 shields left of the first column was placed half a column gap from the first unit, so a wider gap moved it onto C3's top-plate spine, which crosses the Metal3 shield.

### Fix

The shield vias outside the grid sit at a fixed 0.5 um from the plates' outer edges, inside the Metal4 shield, and the others between the columns.

## Supply of the ratios bench

signoff refuses a deck that never uses {vdd} for a row whose corners set it, unless the row gives a reason. The bank has no supply, and the locked row ratio_error cannot be given one, so benches/ratios.sp holds the bottom plates at {vdd}, the top of the range that the transmission gates give them. The kit's cap_cmim model (cmim_core) has no voltage coefficient, so the level does not change the figures.
