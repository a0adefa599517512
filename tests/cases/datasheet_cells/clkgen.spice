* cut from the project's clkgen schematic to a few lines
.subckt clkgen VDD VSS CK EN PRESET P1 P1B P2 P2B P1E P2E P1V P2V
xck_n ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xck_p ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends clkgen
