* bench sources shared by the filter benches
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsg vsg 0 {vsg}
vref vref 0 {vref}
iiref iref 0 {iref}

* clock and enable through kit buffers on the bench supply
vclksrc clksrc 0 pulse(0 {vdd} 50n 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk clksrc vddb 0 sg13g2_buf_1
xenbuf en ensrc vddb 0 sg13g2_buf_1

* prefilter and adc load
rpre vinsrc vin 5k
cpre vin 0 20p
cload vout 0 1p
