.subckt bias VDD VSS IREF VBP

* master diode, IREF is drawn out of its drain
* one 6.28 um unit finger of xm5 and xm7, same length, VSG 0.54 V at tt
xm8 IREF IREF VDD VDD sg13_lv_pmos w=6.28u l=1u ng=1

* short link to the VBP line, with no filter capacitor because one would slow VBP's recovery from the enable kick
xrb IREF VBP VSS rppd w=0.5u l=1u

.ends bias
