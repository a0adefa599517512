* cut from a sign-off run folder of a --schematic simulation to a few lines of each cell
* The cells of bench response
* bias
.subckt bias VDD VSS IREF VBP
xm8 IREF IREF VDD VDD sg13_lv_pmos w=7.56u l=1u ng=2
xrb IREF VBP VSS rppd w=0.5u l=1u
.ends bias

* clkgen
.subckt clkgen VDD VSS CK EN PRESET P1 P1B P2 P2B P1E P2E P1V P2V
xck_n ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xck_p ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends clkgen

* ota
.subckt ota VDD VSS VBP INP INN OUT EN
xm1 n1 INN tail tail sg13_lv_pmos w=26.48u l=1u ng=4
xm2 n2 INP tail tail sg13_lv_pmos w=26.48u l=1u ng=4
xm9 ns EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
.ends ota

* tgate
.subckt tgate A B ON ONB VDD VSS
xmn A ON B VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmp A ONB B VDD sg13_lv_pmos w=4u l=0.5u ng=1
.ends tgate
