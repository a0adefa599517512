.subckt ota VDD VSS VBP INP INN OUT EN

* input pair, INN on the diode side of the mirror
* 0.12 V overdrive for gm1, 26.5 um2 of gate for offset, four fingers each for the common-centroid array
* bulk on the tail to spare the ss_cold headroom
xm1 n1 INN tail tail sg13_lv_pmos w=26.48u l=1u ng=4
xm2 n2 INP tail tail sg13_lv_pmos w=26.48u l=1u ng=4

* mirror load
* 0.15 V overdrive keeps xm4's saturation voltage below the first-stage output at ff_hot with a 0.65 V output
xm3 n1 n1 ns VSS sg13_lv_nmos w=8.84u l=2u ng=2
xm4 n2 n1 ns VSS sg13_lv_nmos w=8.84u l=2u ng=2

* current sources from VBP, 3.78 um unit fingers shared with xm8 in the bias cell
* 5 fingers against the master's 2 give the 25 uA tail
xm5 tail VBP VDD VDD sg13_lv_pmos w=18.9u l=1u ng=5
* 16 fingers give 80 uA to the second stage
xm7 OUT VBP VDD VDD sg13_lv_pmos w=60.48u l=1u ng=16

* second stage
* wide so that its saturation voltage leaves 50 mV at a 0.25 V output at ss_hot
* gate rests 9 mV above xm3's to keep xm4 saturated at ff_hot
xm6 OUT n2 nd VSS sg13_lv_nmos w=31.56u l=1u ng=4

* compensation, zero near the second pole of the preset load
* 4.6 kOhm
xrz n2 nz VSS rppd w=0.5u l=8.79u
* 1.11 pF, bottom plate on OUT where its parasitic joins the load
xcc nz OUT cap_cmim w=27.17u l=27.17u

* power-down switches
* short channel for low leakage, 4 mV drop at the tail current
xm9 ns EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
* under xm6's source so that xm6's gate stops leaking when off, 3 mV drop at 80 uA
xm10 nd EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2

.ends ota
