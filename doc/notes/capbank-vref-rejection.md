# VREF rejection with the drawn bank

## Failure

With the drawn bank's extraction in every macro bench, the clean-clone run at d94938d (2026-12-26) missed the VREF rejection row, which the schematic arrays meet: VREF to VOUT at 100 kHz read -6.91 dB at tt, and -6.77 to -6.91 dB over tt, ss_cold and ss_hot, against -5.64 dB within 0.4 dB (-5.82 dB with the schematic arrays). Every other row that was met stayed met, and the crossings with the bank extracted held every row that they run (doc/corners.rst), but the crossings do not run the rejection bench.

## Cause

The shields that keep one array's bottom-plate wiring off another array's top plate (doc/notes/capbank.md) are VSS lines beside and VSS covers over the top-plate buses. They put 345 fF on n1 and 264 fF on n2 in the extraction, 249 fF of the first to VSS, against the 15 fF that the schematic estimates. Each virtual ground sits at VREF, so a VREF tone drives that capacitance to VSS, and its charge has to come through CA or CB from the OTA's output. VREF then reaches VOUT through about 0.15 of CA besides its path through the OTAs' inputs, which is the 1.1 dB.

A rerun of the tt rejection deck of that run, with the bank's VSS port tied to VREF instead (shields, dummies and substrate ties together, the run folder's deck edited by hand and run with its own start-up file), reads -5.70 dB for VREF, inside the row, while VDD in band (51.85 against 51.83 dB), VDD near the clock (34.38 against 34.36 dB) and VSG (3.50 dB) stay where they were. That confirms the path.

## Fix

The macro simulates the bank's schematic again, with the biquad's wire estimates back, until the drawing is changed, so the VREF row is met as before. The bank itself stays drawn and signed off alone (signoff/capbank.toml). The next drawing ties the shields that face the top-plate buses to a VREF port of the bank, so that the virtual grounds' wiring follows them, and keeps the dummy ring and the substrate ties on VSS. The macro then takes the extraction again, with the rejection bench run at every corner before the crossings.
