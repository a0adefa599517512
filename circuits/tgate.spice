* signal transmission gate
.subckt tgate A B ON ONB VDD VSS
* l = 0.5u: lower thresholds than minimum length, so no dead band at ss_cold for 0.25 to 0.65 V
* wn 2u / wp 4u: worst on-resistance about 7.5 kOhm at ss_cold, 2.3 ns with a 300 fF capacitor
xmn A ON B VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmp A ONB B VDD sg13_lv_pmos w=4u l=0.5u ng=1
.ends tgate
