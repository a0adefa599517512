.subckt ota VDD VSS VBP INP INN OUT EN

* input pair, INN on the diode side of the mirror
* three times the gate area that offset asks for, because the pair's flicker noise dominates the
* filter's noise once the loop is narrowed; twelve fingers each for the common-centroid array
* bulk on the tail to spare the ss_cold headroom
xm1 n1 INN tail tail sg13_lv_pmos w=79.44u l=1u ng=12
xm2 n2 INP tail tail sg13_lv_pmos w=79.44u l=1u ng=12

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

* compensation
* 1.16 kOhm, zero pushed up near 1/gm6: with 4.6 kOhm the open-loop gain levelled off at gm1 rz above
* the zero, so the loop held wideband noise up to the output pole, and that noise folds into the filter's band
xrz n2 nz VSS rppd w=0.5u l=2u
* 2.5 pF, bottom plate on OUT where its parasitic joins the load
* the larger cap narrows the loop for noise and buys back the phase that the lower zero
* and the wider pair gave up
xcc nz OUT cap_cmim w=40.8u l=40.8u

* power-down switches
* short channel for low leakage, 4 mV drop at the tail current
xm9 ns EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
* under xm6's source so that xm6's gate stops leaking when off, 3 mV drop at 80 uA
xm10 nd EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2

.ends ota
