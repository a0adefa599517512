* stability: loop gain of each ota in its preset and integrating configurations
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/capbank.spice

vdd vdd 0 {vdd}
vsg vsg 0 {vsg}
vref vref 0 {vref}
iiref iref 0 {iref}
xbias vdd 0 iref vbp bias

* ota1 integrating, phase 2: series gate, ca, and c1 c3 c4 on the virtual ground
* the inductor closes the loop at dc only, so the output rests at vref whatever the junction leakage
xo1i vdd 0 vbp vref g1i v1i vdd ota
vinj1i g1i n1i dc 0 ac 1
ldc1i v1i n1i 1e6
xs1i_1 a1i v1i vdd 0 vdd 0 tgate
xs1i_2 a1i v1i vdd 0 vdd 0 tgate
xs1i_3 a1i v1i vdd 0 vdd 0 tgate
xs1i_4 a1i v1i vdd 0 vdd 0 tgate
* the bank's other arrays are tied to ground
xbank1i n1i a1i 0 0 r1_1i l1_1i r2_1i l2_1i r3_1i l3_1i r4_1i l4_1i 0 capbank
xr1_1i r1_1i vdd n1i 0 sg13_lv_nmos w=1u l=0.13u
xt1_1i l1_1i vsg vdd 0 vdd 0 tgate
xr3_1i r3_1i vdd n1i 0 sg13_lv_nmos w=1u l=0.13u
xt3_1i l3_1i vsg vdd 0 vdd 0 tgate
xr4_1i r4_1i vdd n1i 0 sg13_lv_nmos w=1u l=0.13u
xt4_1i l4_1i v1i vdd 0 vdd 0 tgate
xt2_1i l2_1i a1i vdd 0 vdd 0 tgate
xr2_1i r2_1i vdd vref 0 sg13_lv_nmos w=1u l=0.13u
cw_n1i n1i 0 15f
cw_a1i a1i 0 20f
cw_v1i v1i 0 30f

* ota2 integrating, phase 1: series gate, cb, c2 on the virtual ground, adc load
xo2i vdd 0 vbp vref g2i v2i vdd ota
vinj2i g2i n2i dc 0 ac 1
ldc2i v2i n2i 1e6
xs2i_1 b2i v2i vdd 0 vdd 0 tgate
xs2i_2 b2i v2i vdd 0 vdd 0 tgate
xs2i_3 b2i v2i vdd 0 vdd 0 tgate
xs2i_4 b2i v2i vdd 0 vdd 0 tgate
xbank2i 0 0 n2i b2i 0 0 r2_2i l2_2i 0 0 0 0 0 capbank
xr2_2i r2_2i vdd n2i 0 sg13_lv_nmos w=1u l=0.13u
xt2_2i l2_2i vsg vdd 0 vdd 0 tgate
cload2i v2i 0 1p
cw_n2i n2i 0 15f
cw_b2i b2i 0 20f
cw_v2i v2i 0 60f

* both otas in preset
.include preset_loops.spice

.control
ac dec 40 10k 2g
let t1i = -v(n1i)/v(g1i)
let t1p = -v(n1p)/v(g1p)
let t2i = -v(n2i)/v(g2i)
let t2p = -v(n2p)/v(g2p)
foreach loop t1i t1p t2i t2p
  let mag_$loop = db($loop)
  let phase_$loop = 180/pi*cph($loop)
  meas ac ugf_$loop when mag_$loop=0 fall=1
  meas ac ph_$loop find phase_$loop at=ugf_$loop
  let pm_$loop = 180 + ph_$loop
end
compose ota1_margins values ($&pm_t1i) ($&pm_t1p)
compose ota2_margins values ($&pm_t2i) ($&pm_t2p)
let pm_ota1_deg = vecmin(ota1_margins)
let pm_ota2_deg = vecmin(ota2_margins)
let gbw_ota1_mhz = ugf_t1i/1e6
let gbw_ota2_mhz = ugf_t2i/1e6
print pm_t1i pm_t1p pm_t2i pm_t2p
print pm_ota1_deg pm_ota2_deg gbw_ota1_mhz gbw_ota2_mhz
.endc
.end
