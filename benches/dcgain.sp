* dcgain: input 100 mV below, then 100 mV above signal ground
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
vstep vinsrc 0 pwl(0 {vsg-0.1} 7u {vsg-0.1} 7.01u {vsg+0.1})
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq_rtl

.control
set wr_singlescale
set wr_vecnames
save v(vinsrc) v(vin) v(vout) v(xdut.xcore.p1e) v(xdut.xcore.p2e)
tran 5n 14.65u
rusage all
let vinsrc = v(vinsrc)
let vin = v(vin)
let vout = v(vout)
let p1e = v(xdut.xcore.p1e)
let p2e = v(xdut.xcore.p2e)
wrdata wave.txt vinsrc vin vout p1e p2e
.endc
.end
