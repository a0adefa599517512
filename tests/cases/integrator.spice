* one damped switched-capacitor integrator, the kT/C case of the model tests

.subckt integrator VDD VSS VIN VSG VREF OUT EN P1 P1B P2 P2B P1E P2E P1V P2V VBP
xota VDD VSS VBP VREF n OUT EN ota
xbank n OUT rs ls rd ld VSS capbank

* input, sampled in phase 1
xsa ls VIN P1 P1B VDD VSS tgate
xsb ls VSG P2 P2B VDD VSS tgate
xsc rs P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xsd rs P2V n VSS sg13_lv_nmos w=1u l=0.13u

* damping
xda ld VSG P1 P1B VDD VSS tgate
xdb ld OUT P2 P2B VDD VSS tgate
xdc rd P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xdd rd P2V n VSS sg13_lv_nmos w=1u l=0.13u
.ends integrator

* its bank, one cap_cmim instance a unit and a dummy
.subckt capbank CI_T CI_B CS_T CS_B CD_T CD_B VSS
xci1 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci2 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci3 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci4 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci5 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci6 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci7 CI_T CI_B cap_cmim w=5.77u l=5.77u
xci8 CI_T CI_B cap_cmim w=5.77u l=5.77u
xcs1 CS_T CS_B cap_cmim w=5.77u l=5.77u
xcs2 CS_T CS_B cap_cmim w=5.77u l=5.77u
xcd1 CD_T CD_B cap_cmim w=5.77u l=5.77u
xcd2 CD_T CD_B cap_cmim w=5.77u l=5.77u
xdummy VSS VSS cap_cmim w=5.77u l=5.77u
.ends capbank
