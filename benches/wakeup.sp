* wakeup: two tested macros at the two extreme clock phases against a reference held in preset
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/clkgen.spice
.include ../circuits/capbank.spice
.include ../circuits/biquad.spice
.include ../circuits/coobiq.spice
.include ../build/sequencer/sequencer.spice
.include fixture.spice

* enable times
* the synchroniser's first stage samples on the rising CLK edge, and the fixture's clock starts to
* rise at 50 ns plus whole periods, so both enables are placed around the rising edge at 2.05 us.
* they must follow that edge if the first stage ever moves to the falling one.
* make wake-sweep sets both enables, to step them across one period.
.param sampled_edge = {50n + 10/fclk}
.param enable_a = 10n
.param enable_b = {enable_a - 20n}

* tested macro a: enable 10 ns after the sampled edge, the latest ready
vensrc ensrc 0 pwl(0 0 {sampled_edge+enable_a} 0 {sampled_edge+enable_a+1n} {vdd})
vsig vinsrc 0 {vsg}
xa vdd 0 clk en ready_a iref vsg vref vin vout coobiq

* tested macro b: enable 10 ns before the sampled edge, the earliest ready
xiref_b iref_b reference_mirror
venb_src enb_src 0 pwl(0 0 {sampled_edge+enable_b} 0 {sampled_edge+enable_b+1n} {vdd})
xenb_buf en_b enb_src vddb 0 sg13g2_buf_1
rpre_b vsg vin_b 5k
cpre_b vin_b 0 20p
cload_b vout_b 0 1p
xb vdd 0 clk en_b ready_b iref_b vsg vref vin_b vout_b coobiq

* reference: enabled at once with its clock held low, so it stays in preset
xiref_r iref_r reference_mirror
venr_src enr_src 0 pwl(0 0 10n 0 11n {vdd})
xenr_buf en_r enr_src vddb 0 sg13g2_buf_1
xclkr_buf clk_r 0 vddb 0 sg13g2_buf_1
rpre_r vsg vin_r 5k
cpre_r vin_r 0 20p
cload_r vout_r 0 1p
xr vdd 0 clk_r en_r ready_r iref_r vsg vref vin_r vout_r coobiq

* gear integration: with the trapezoidal rule the clock-gate latch of the macro enabled before the
* sampled edge lost its state as CLK rose at tt, so READY came one period late
.option method=gear

* the drops across xm9 and xm10 stand for the tail and second-stage currents: extraction
* renumbers the devices but keeps the nets that the layout labels
.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready_a) v(xa.preset) v(xa.xcore.v1) v(vout) v(xa.xcore.xbq.xota1.ns) v(xa.xcore.xbq.xota1.nd) v(xa.xcore.xbq.xota2.ns) v(xa.xcore.xbq.xota2.nd) v(en_b) v(ready_b) v(xb.preset) v(xb.xcore.v1) v(vout_b) v(xb.xcore.xbq.xota1.ns)
save v(xb.xcore.xbq.xota1.nd) v(xb.xcore.xbq.xota2.ns) v(xb.xcore.xbq.xota2.nd) v(en_r) v(ready_r) v(xr.preset) v(xr.xcore.v1) v(vout_r) v(xr.xcore.xbq.xota1.ns) v(xr.xcore.xbq.xota1.nd) v(xr.xcore.xbq.xota2.ns) v(xr.xcore.xbq.xota2.nd)
* steps held to 1 ns: with longer ones the run stopped on a clock edge at sf_cold
* the run ends about 1.1 us after the later enable, so a ready beyond the 1 us row still reads
tran 2n 3.2u 0 1n
rusage all
let en_a = v(en)
let ready_a = v(ready_a)
let preset_a = v(xa.preset)
let ota1_a = v(xa.xcore.v1)
let ota2_a = v(vout)
let i1_a = v(xa.xcore.xbq.xota1.ns)
let i2_a = v(xa.xcore.xbq.xota1.nd)
let i3_a = v(xa.xcore.xbq.xota2.ns)
let i4_a = v(xa.xcore.xbq.xota2.nd)
let en_b = v(en_b)
let ready_b = v(ready_b)
let preset_b = v(xb.preset)
let ota1_b = v(xb.xcore.v1)
let ota2_b = v(vout_b)
let i1_b = v(xb.xcore.xbq.xota1.ns)
let i2_b = v(xb.xcore.xbq.xota1.nd)
let i3_b = v(xb.xcore.xbq.xota2.ns)
let i4_b = v(xb.xcore.xbq.xota2.nd)
let en_r = v(en_r)
let ready_r = v(ready_r)
let preset_r = v(xr.preset)
let ota1_r = v(xr.xcore.v1)
let ota2_r = v(vout_r)
let i1_r = v(xr.xcore.xbq.xota1.ns)
let i2_r = v(xr.xcore.xbq.xota1.nd)
let i3_r = v(xr.xcore.xbq.xota2.ns)
let i4_r = v(xr.xcore.xbq.xota2.nd)
wrdata wave.txt en_a ready_a preset_a ota1_a ota2_a i1_a i2_a i3_a i4_a en_b ready_b preset_b ota1_b ota2_b i1_b i2_b i3_b i4_b en_r ready_r preset_r ota1_r ota2_r i1_r i2_r i3_r i4_r
.endc
.end
