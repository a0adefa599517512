.subckt ota VDD VSS VBP INP INN OUT EN

* input pair, INN on the diode side of the mirror
* 55 um2 of gate each for flicker, at 0.12 V overdrive for gm1 = 0.43 mS at tt
* four fingers each for the common-centroid array; bulk on the tail to spare the ss_cold headroom
xm1 n1 INN tail tail sg13_lv_pmos w=54.84u l=1u ng=4
xm2 n2 INP tail tail sg13_lv_pmos w=54.84u l=1u ng=4

* mirror load
* 0.14 V overdrive, the window where xm4 stays saturated at ff_hot and xm6 at ss_hot with a 0.25 V output
xm3 n1 n1 ns VSS sg13_lv_nmos w=17.9u l=2u ng=2
xm4 n2 n1 ns VSS sg13_lv_nmos w=17.9u l=2u ng=2

* current sources from VBP, 6.28 um unit fingers shared with xm8 in the bias cell, 10 uA each
* 5 fingers give the 50 uA tail
xm5 tail VBP VDD VDD sg13_lv_pmos w=31.4u l=1u ng=5
* 11 fingers give 110 uA to the second stage, enough to slew the adc's 1 pF and Cc at 20 V/us
xm7 OUT VBP VDD VDD sg13_lv_pmos w=69.08u l=1u ng=11

* second stage
* wide so that its saturation voltage leaves 50 mV at a 0.25 V output at ss_hot
* gate rests 15 mV above xm3's to keep xm4 saturated at ff_hot; fingers under 7 um, because wider ones
* lower its threshold and took 25 mV of xm4's margin
xm6 OUT n2 nd VSS sg13_lv_nmos w=42.91u l=1u ng=7

* compensation
* 1.69 kOhm puts the zero at the second pole for 62 degrees of margin, and still low enough that the
* gain plateau above it holds little wideband noise
xrz n2 nz VSS rppd w=0.5u l=3.05u
* 2.31 pF, bottom plate on OUT where its parasitic joins the load
xcc nz OUT cap_cmim w=39.20u l=39.20u

* power-down switches
* short channel for low leakage, 3 to 5 mV drop at the tail current
xm9 ns EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
* under xm6's source so that xm6's gate stops leaking when off, 3 to 4 mV drop at 110 uA
xm10 nd EN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=2

.ends ota
