* response: 100 kHz and 500 kHz tones together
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
vtone1 tone 0 dc {vsg} sin({vsg} 0.1 100k)
vtone2 vinsrc tone dc 0 sin(0 0.1 500k)
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq_rtl

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xcore.p1e) v(xdut.xcore.p2e)
tran 5n 10.85u
rusage all
let vin = v(vin)
let vout = v(vout)
let p1e = v(xdut.xcore.p1e)
let p2e = v(xdut.xcore.p2e)
wrdata wave.txt vin vout p1e p2e
.endc
.end
