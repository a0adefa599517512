.subckt bias VDD VSS IREF VBP

* master diode, IREF is drawn out of its drain
* two of the 3.78 um unit fingers of xm5 and xm7, same length, VSG 0.50 V at tt
xm8 IREF IREF VDD VDD sg13_lv_pmos w=7.56u l=1u ng=2

* short link to the VBP line, with no filter capacitor because one would slow VBP's recovery from the enable kick
xrb IREF VBP VSS rppd w=0.5u l=1u

.ends bias
