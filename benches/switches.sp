* switches: worst switch time constant over the passed level 0.25 to 0.65 V
.include ../circuits/tgate.spice

.param cunit='5.77*5.77*cap_carea+4*5.77*40e-18'
vdd vdd 0 {vdd}
vlevel level 0 0.45
vtgate level_b level 1m
xsignal level_b level vdd 0 vdd 0 tgate
vvref vref 0 {vref}
vnsw vref_b vref 1m
xvref vref_b vdd vref 0 sg13_lv_nmos w=1u l=0.13u

.dc vlevel 0.25 0.65 0.01
.meas dc tgate_ohm max par('1m/abs(i(vtgate))')
.meas dc nmos_ohm max par('1m/abs(i(vnsw))')
.meas dc transfer_tau_ns param='(tgate_ohm+nmos_ohm)*6*cunit*1e9'
.meas dc series_tau_ns param='tgate_ohm/4*32*cunit*1e9'
.meas dc worst_tau_ns param='max(transfer_tau_ns,series_tau_ns)'
.end
