* cut from the project's tgate schematic to a few lines
.subckt tgate A B ON ONB VDD VSS
xmn A ON B VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmp A ONB B VDD sg13_lv_pmos w=4u l=0.5u ng=1
.ends tgate
