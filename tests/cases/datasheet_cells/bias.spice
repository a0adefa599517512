* cut from the project's bias schematic to a few lines
.subckt bias VDD VSS IREF VBP
xm8 IREF IREF VDD VDD sg13_lv_pmos w=7.56u l=1u ng=2
xrb IREF VBP VSS rppd w=0.5u l=1u
.ends bias
