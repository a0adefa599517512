* loop: phase margin of the ota in its preset unity-gain loops
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/capbank.spice

vdd vdd 0 {vdd}
vsg vsg 0 {vsg}
vref vref 0 {vref}
iiref iref 0 {iref}
xbias vdd 0 iref vbp bias

* both otas in preset
.include preset_loops.spice

.control
ac dec 40 10k 2g
let t1p = -v(n1p)/v(g1p)
let t2p = -v(n2p)/v(g2p)
foreach loop t1p t2p
  let mag_$loop = db($loop)
  let phase_$loop = 180/pi*cph($loop)
  meas ac ugf_$loop when mag_$loop=0 fall=1
  meas ac ph_$loop find phase_$loop at=ugf_$loop
  let pm_$loop = 180 + ph_$loop
end
compose margins values ($&pm_t1p) ($&pm_t2p)
let pm_deg = vecmin(margins)
let ugf_ota1_mhz = ugf_t1p/1e6
let ugf_ota2_mhz = ugf_t2p/1e6
print pm_t1p pm_t2p
print pm_deg ugf_ota1_mhz ugf_ota2_mhz
.endc
.end
