* thd: 40 kHz, 400 mVpp about signal ground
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
vtone vinsrc 0 dc {vsg} sin({vsg} 0.2 40k)
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq_rtl

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.p2e)
tran 5n 108.1u
rusage all
let vout = v(vout)
let p2e = v(xdut.xcore.p2e)
wrdata wave.txt vout p2e
.endc
.end
