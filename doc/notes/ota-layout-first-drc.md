# OTA layout off the drawing grid

## Failure

The first drawing of the OTA from layout/ota.py passed LVS but failed the kit's DRC deck with 454 off-grid shapes on Metal1 to Metal3, Via1 and Via2, one Metal2 area error (M2.d) and one Metal3 area error (M3.d). The run was `signoff run --only drc,lvs` on a configuration under build/ that pointed at a copy of the schematic with the finger counts then planned for the resize.

## Cause

Placements were computed from the PCells' extents and from bus pitches divided across the finger width, so many coordinates fell between the 5 nm grid points. The Metal2 error was a lone via pad left where the Metal3 stub to the capacitor's bottom plate met its trunk, and the Metal3 error was the trunk of VBP, whose only tap made it one pad long.

## Fix

Every rectangle, via centre and PCell origin is snapped to 5 nm. A trunk reached by a Metal3 stub gets no via pad, and every trunk is drawn at least 1 um long. The same run then reported zero DRC errors.
