* two-integrator loop, lossless discrete integrators with bottom-plate sampling

.subckt biquad VDD VSS VIN VSG VREF V1 V2 EN PRESET P1 P1B P2 P2B P1E P2E P1V P2V VBP

* preset release
* the preset switches open some nanoseconds after PRESET falls, because PRESET falls with the clock
* edge that ends the preset's phase 2 and C2 must sample a1 at signal ground until P2E has fallen
xrpd PRESET preset_rc VSS rppd w=0.5u l=86u $ about 45 kOhm, as the clock generator's delay resistors
xcpd preset_rc VSS cap_cmim w=13u l=13u $ 250 fF, twice the clock generator's input delay
xpd1_n presetn preset_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives one inverter
xpd1_p presetn preset_rc VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a balanced edge
* presetd falls before presetb rises, so the unity-gain feedback opens before the series gate
* closes and each integrating capacitor keeps the charge it took in preset
xpd2_n presetd presetn VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the eight series pmos, two ties and two feedback switches
xpd2_p presetd presetn VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos for a balanced edge
xpd3_n presetb presetd VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the eight series nmos and two tie pmos
xpd3_p presetb presetd VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos for a balanced edge

* integrator 1, integrates in phase 2
xota1 VDD VSS VBP VREF n1 V1 EN ota
* ca from n1 to a1, its series gate of four tgates: below 2 kOhm at ss_cold, so it costs little phase margin
xsa1 a1 V1 presetb presetd VDD VSS tgate
xsa2 a1 V1 presetb presetd VDD VSS tgate
xsa3 a1 V1 presetb presetd VDD VSS tgate
xsa4 a1 V1 presetb presetd VDD VSS tgate
xpa1 a1 VSG presetd presetb VDD VSS tgate
* unity-gain feedback in preset, at 0.3 V so nmos alone
xfa1 V1 presetd n1 VSS sg13_lv_nmos w=1u l=0.13u

* c1, input: samples vin in phase 1, delivers in phase 2
xs1a l1 VIN P1 P1B VDD VSS tgate
xs1b l1 VSG P2 P2B VDD VSS tgate
xs1c r1 P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xs1d r1 P2V n1 VSS sg13_lv_nmos w=1u l=0.13u
* held at VREF in preset, so that the first phase 1 puts no old charge on the input pin
xp1 r1 presetd VREF VSS sg13_lv_nmos w=1u l=0.13u

* c3, feedback from v2: reset in phase 1, charged to v2 in phase 2
xs3a l3 VSG P1 P1B VDD VSS tgate
xs3b l3 V2 P2 P2B VDD VSS tgate
xs3c r3 P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xs3d r3 P2V n1 VSS sg13_lv_nmos w=1u l=0.13u
xp3 r3 presetd VREF VSS sg13_lv_nmos w=1u l=0.13u

* c4, damping from v1 of the same period
xs4a l4 VSG P1 P1B VDD VSS tgate
xs4b l4 V1 P2 P2B VDD VSS tgate
xs4c r4 P1E VREF VSS sg13_lv_nmos w=1u l=0.13u
xs4d r4 P2V n1 VSS sg13_lv_nmos w=1u l=0.13u
xp4 r4 presetd VREF VSS sg13_lv_nmos w=1u l=0.13u

* integrator 2, integrates in phase 1
xota2 VDD VSS VBP VREF n2 V2 EN ota
xsb1 b2 V2 presetb presetd VDD VSS tgate
xsb2 b2 V2 presetb presetd VDD VSS tgate
xsb3 b2 V2 presetb presetd VDD VSS tgate
xsb4 b2 V2 presetb presetd VDD VSS tgate
xpb1 b2 VSG presetd presetb VDD VSS tgate
xfb1 V2 presetd n2 VSS sg13_lv_nmos w=1u l=0.13u

* c2, coupling: samples v1 at the end of phase 2, delivers in phase 1
* it samples a1, behind the series gate, so that in the preset's phase 2 it takes signal ground
* from the preset tie rather than VREF from the ota output; in operation a1 equals V1 once the
* integration current has settled
xs2a l2 a1 P2 P2B VDD VSS tgate
xs2b l2 VSG P1 P1B VDD VSS tgate
xs2c r2 P2E VREF VSS sg13_lv_nmos w=1u l=0.13u
xs2d r2 P1V n2 VSS sg13_lv_nmos w=1u l=0.13u

* all six arrays in one drawn bank, top plates on the ota side
xbank n1 a1 n2 b2 r1 l1 r2 l2 r3 l3 r4 l4 VSS capbank

* wire loads, estimated
cw_n1 n1 VSS 15f
cw_n2 n2 VSS 15f
cw_a1 a1 VSS 20f
cw_b2 b2 VSS 20f
cw_v1 V1 VSS 30f
cw_v2 V2 VSS 30f
cw_l1 l1 VSS 8f
cw_l2 l2 VSS 6f
cw_l3 l3 VSS 8f
cw_l4 l4 VSS 8f
cw_r1 r1 VSS 4f
cw_r2 r2 VSS 3f
cw_r3 r3 VSS 4f
cw_r4 r4 VSS 4f
.ends biquad
