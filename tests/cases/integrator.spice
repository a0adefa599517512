* one damped switched-capacitor integrator, the kT/C case of the model tests

.subckt integrator VDD VSS VIN VSG VREF OUT EN P1 P1B P2 P2B P1E P2E P1V P2V VBP
xota VDD VSS VBP VREF n OUT EN ota
xci n OUT cap_array_8

* input, sampled in phase 1
xcs rs ls cap_array_2
xsa ls VIN P1 P1B VDD VSS tgate
xsb ls VSG P2 P2B VDD VSS tgate
xsc rs P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xsd rs P2V n VSS sg13_lv_nmos w=1u l=0.13u

* damping
xcd rd ld cap_array_2
xda ld VSG P1 P1B VDD VSS tgate
xdb ld OUT P2 P2B VDD VSS tgate
xdc rd P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xdd rd P2V n VSS sg13_lv_nmos w=1u l=0.13u
.ends integrator

* its arrays, one cap_cmim instance a unit
.subckt cap_array_8 TOP BOTTOM
xc1 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc2 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc3 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc4 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc5 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc6 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc7 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc8 TOP BOTTOM cap_cmim w=5.77u l=5.77u
.ends cap_array_8
.subckt cap_array_2 TOP BOTTOM
xc1 TOP BOTTOM cap_cmim w=5.77u l=5.77u
xc2 TOP BOTTOM cap_cmim w=5.77u l=5.77u
.ends cap_array_2
