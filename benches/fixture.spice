* bench sources shared by the filter benches
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsg vsg 0 {vsg}
vref vref 0 {vref}
viref iref iref_source 0
xiref iref_source reference_mirror

* the reference comes from a mirror in the power manager, with its output resistance and the
* wiring capacitance of the pin; without them the pin has no capacitance and ngspice can stop
* at the enable instant with "timestep too small" at node iref
.subckt reference_mirror PIN
iout PIN 0 {iref}
rout PIN 0 20meg $ a long-channel mirror, 33 nA more at the pin's 0.65 V
cwire PIN 0 0.2p
.ends reference_mirror

* clock and enable through kit buffers on the bench supply
vclksrc clksrc 0 pulse(0 {vdd} 50n 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk clksrc vddb 0 sg13g2_buf_1
xenbuf en ensrc vddb 0 sg13g2_buf_1

* prefilter and adc load
rpre vinsrc vin 5k
cpre vin 0 20p
cload vout 0 1p
