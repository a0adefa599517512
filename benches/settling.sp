* settling: input held 200 mV above signal ground through enable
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
vsig vinsrc 0 {vsg+0.2}
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq_rtl

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(xdut.xcore.v1) v(xdut.xcore.p2e)
tran 5n 13.5u
rusage all
let vout = v(vout)
let ready = v(ready)
let v1 = v(xdut.xcore.v1)
let v2 = v(vout)
let p2e = v(xdut.xcore.p2e)
wrdata wave.txt vout v1 v2 ready p2e
.endc
.end
