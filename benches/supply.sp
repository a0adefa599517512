* supply: enabled supply current over 20 clock periods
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
vsig vinsrc 0 {vsg}
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq

.save i(vdd)
.tran 5n 6.05u
.meas tran idd_mean avg i(vdd) from=2.05u to=6.05u
.meas tran idd_ua param='-idd_mean*1e6'
.end
