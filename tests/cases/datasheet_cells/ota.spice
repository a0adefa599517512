* cut from the project's ota schematic to a few lines
.subckt ota VDD VSS VBP INP INN OUT EN
xm1 n1 INN tail tail sg13_lv_pmos w=26.48u l=1u ng=4
xm2 n2 INP tail tail sg13_lv_pmos w=26.48u l=1u ng=4
xm9 ns EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
.ends ota
