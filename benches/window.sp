* window: the output's valid window at both ends of the output range
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/clkgen.spice
.include ../circuits/capbank.spice
.include ../circuits/biquad.spice
.include ../circuits/coobiq.spice
.include ../build/sequencer/sequencer.spice
.include fixture.spice

vensrc ensrc 0 pwl(0 0 60n 0 61n {vdd})

* low end of the output range
* both macros take the gate-level sequencer, whose edges follow CLK as in silicon
vsig vinsrc 0 0.25
xlow vdd 0 clk en ready iref vsg vref vin vout coobiq

* high end
xiref_high iref_high reference_mirror
vsig_high vinsrc_high 0 0.65
rpre_high vinsrc_high vin_high 5k
cpre_high vin_high 0 20p
cload_high vout_high 0 1p
xhigh vdd 0 clk en ready_high iref_high vsg vref vin_high vout_high coobiq

* the edges of this pulse hold the steps to 1 ns over the measured periods only, so that the
* window's ends are resolved to a fraction of a nanosecond
vsteps steps 0 pulse(0 1m 5u 1n 1n 0 2n)
rsteps steps 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vout_high) v(xlow.xcore.p2e) v(xhigh.xcore.p2e)
tran 5n 6.2u
rusage all
let clk = v(clk)
let vout_low = v(vout)
let vout_high = v(vout_high)
let p2e_low = v(xlow.xcore.p2e)
let p2e_high = v(xhigh.xcore.p2e)
wrdata wave.txt clk vout_low vout_high p2e_low p2e_high
.endc
.end
