.subckt ota VDD VSS VBP INP INN OUT EN

* input pair, INN on the diode side of the mirror
* 0.12 V overdrive for gm1, 26.7 um2 of gate for offset, bulk on the tail to spare the ss_cold headroom
xm1 n1 INN tail tail sg13_lv_pmos w=26.67u l=1u ng=3
xm2 n2 INP tail tail sg13_lv_pmos w=26.67u l=1u ng=3

* mirror load
* 2 um trades gds against the mirror pole, 8.2 um2 of gate for offset
xm3 n1 n1 ns VSS sg13_lv_nmos w=4.1u l=2u ng=1
xm4 n2 n1 ns VSS sg13_lv_nmos w=4.1u l=2u ng=1

* current sources from VBP, 25.4 uA tail and 75.0 uA second stage at 10 uA in the master
* 0.24 V overdrive leaves 50 mV of tail headroom at ss_cold
xm5 tail VBP VDD VDD sg13_lv_pmos w=13.52u l=1u ng=2
* same overdrive as xm5, the width ratio sets the second-stage current
xm7 OUT VBP VDD VDD sg13_lv_pmos w=39.88u l=1u ng=4

* second stage
* gate rests 15 mV above xm3's so that xm4 stays saturated at ff_hot, gm6 sets p2 near the UGF with the preset load
xm6 OUT n2 nd VSS sg13_lv_nmos w=13u l=1u ng=2

* compensation, zero just above the second pole of the preset load
* 5.8 kOhm
xrz n2 nz VSS rppd w=0.5u l=11.07u
* 1.0 pF, bottom plate on OUT where its parasitic joins the load
xcc nz OUT cap_cmim w=25.82u l=25.82u

* power-down switches
* short channel for low leakage, 8 mV drop at the tail current
xm9 ns EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* under xm6's source so that xm6's gate stops leaking when off, 6 mV drop at 75 uA
xm10 nd EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

.ends ota
