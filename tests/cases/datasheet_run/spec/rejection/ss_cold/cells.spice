* cut from a sign-off run folder to a few lines of each cell
* The cells of bench rejection
* ota, extracted by Magic
.subckt ota VDD VSS VBP INP INN OUT EN
X0 ns EN VSS VSS sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X4 n2 INP tail tail sg13_lv_pmos ad=1.2578p pd=7u as=1.2578p ps=7u w=6.62u l=1u pre_layout=0
X5 tail INP n2 tail sg13_lv_pmos ad=1.2578p pd=7u as=1.2578p ps=7u w=6.62u l=1u pre_layout=0
Cw41 n1 n2 1.6772e-15
.ends ota

* bias
.subckt bias VDD VSS IREF VBP
xm8 IREF IREF VDD VDD sg13_lv_pmos w=7.56u l=1u ng=2
xrb IREF VBP VSS rppd w=0.5u l=1u
.ends bias

* tgate
.subckt tgate A B ON ONB VDD VSS
xmn A ON B VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmp A ONB B VDD sg13_lv_pmos w=4u l=0.5u ng=1
.ends tgate

* clkgen
.subckt clkgen VDD VSS CK EN PRESET P1 P1B P2 P2B P1E P2E P1V P2V
xck_n ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xck_p ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends clkgen
