* excess: charge per clock of the two integrators and the output sampling instant, macro core without the sequencer
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/clkgen.spice
.include ../circuits/capbank.spice
.include ../circuits/biquad.spice
.include ../circuits/coobiq.spice
.include fixture.spice

* stimulus
* preset is released 0.2 ns after a rising clock edge, as the sequencer does, so the phases start as in the macro
xpresetbuf preset presetsrc vddb 0 sg13g2_buf_1
vpreset presetsrc 0 pwl(0 {vdd} 650.2n {vdd} 650.3n 0)
vensrc ensrc 0 {vdd}
vstep vinsrc 0 pwl(0 {vsg-0.1} 4.05u {vsg-0.1} 4.06u {vsg+0.1})
xcore vdd 0 iref vsg vref vin vout en en clk preset coobiq_core

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vinsrc) v(vout) v(xcore.v1) v(xcore.p1e) v(xcore.p1) v(xcore.p2e) v(xcore.p2v) v(xcore.p2)
tran 5n 8.5u
rusage all
let vin = v(vin)
let vinsrc = v(vinsrc)
let vout = v(vout)
let v1 = v(xcore.v1)
let p1e = v(xcore.p1e)
let p1 = v(xcore.p1)
let p2e = v(xcore.p2e)
let p2v = v(xcore.p2v)
let p2 = v(xcore.p2)
wrdata wave.txt vin vinsrc vout v1 p1e p1 p2e p2v p2
.endc
.end
