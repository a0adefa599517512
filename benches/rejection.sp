* rejection: ripple on vdd, vref and vsg with the input at signal ground
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/clkgen.spice
.include ../circuits/capbank.spice
.include ../circuits/biquad.spice
.include ../circuits/coobiq.spice
.include ../circuits/sequencer_rtl.spice
.include fixture.spice

vensrc ensrc 0 pwl(0 0 60n 0 61n {vdd})
vsig vinsrc 0 {vsg}

* the supply tones reach the output as tens of microvolts, and at reltol 1e-3 they read
* up to 3 dB off a run at 1e-4, so this deck tightens reltol; 3e-4 reads within 0.31 dB of 1e-4
.option reltol=3e-4

* ripple in series with the macro's own pins
* the kit buffers stay on vddb, and the input source stays on the clean vsg level
vripple_band vdd_band vdd dc 0 sin(0 10m 25k)
vripple_clock vdd_macro vdd_band dc 0 sin(0 10m 5.05meg)
vripple_vref vref_macro vref dc 0 sin(0 2m 100k)
vripple_vsg vsg_macro vsg dc 0 sin(0 2m 75k)
xdut vdd_macro 0 clk en ready iref vsg_macro vref_macro vin vout coobiq_rtl

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.p2e) v(vdd_macro) v(vref_macro) v(vsg_macro)
tran 5n 42.2u
rusage all
let vout = v(vout)
let p2e = v(xdut.xcore.p2e)
let vdd = v(vdd_macro)
let vref = v(vref_macro)
let vsg = v(vsg_macro)
wrdata wave.txt vout p2e vdd vref vsg
.endc
.end
