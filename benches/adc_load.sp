* adc_load: the adc's sampling front end on VOUT, against an unloaded macro on the same clock
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/tgate.spice
.include ../circuits/clkgen.spice
.include ../circuits/capbank.spice
.include ../circuits/biquad.spice
.include ../circuits/coobiq.spice
.include ../build/sequencer/sequencer.spice
.include fixture.spice
.include adc_front_end.spice

* adc timing from the CLK pin's edges, and the record length
.param sample_cap=1p
.param reset_level=0
.param track_start=20n
.param track_end=1.5n
.param reset_after=40n
.param reset_gap=2n
.param input_level={vsg+0.2}
.param stop_time=8u
.csparam stop_time={stop_time}

* the shifts are tens of microvolts on a VOUT that the adc's switch has just kicked by millivolts,
* and at reltol 1e-3 the held value scatters by up to 100 uV from period to period at ss_cold, so
* this deck tightens reltol
.option reltol=1e-4

vensrc ensrc 0 pwl(0 0 60n 0 61n {vdd})
vsig vinsrc 0 {input_level}

* one gate-level sequencer serves both cores, so that both see the same edges
* the adc's timing is set from the CLK pin, and d_cosim's bridges would delay GCLK by some ns
* against it, so the gate netlist is used, whose buffers carry the second core's gate and wire load
xseq vdd 0 clk en bias_en clk_en gclk preset ready sequencer

* loaded core on the fixture's pins
xloaded vdd 0 iref vsg vref vin vout bias_en clk_en gclk preset coobiq_core

* unloaded core with its own reference, prefilter and static load
xiref_unloaded iref_unloaded reference_mirror
rpre_unloaded vinsrc vin_unloaded 5k
cpre_unloaded vin_unloaded 0 20p
cload_unloaded vout_unloaded 0 1p
xunloaded vdd 0 iref_unloaded vsg vref vin_unloaded vout_unloaded bias_en clk_en gclk preset coobiq_core

* adc front end
* both switch sources follow the fixture's clock source, which rises at 50 ns with 1 ns edges, so
* each edge is placed on its midpoint like the CLK pin's own
vtrack track_source 0 pulse(0 {vdd} {50n+0.5/fclk+track_start} 1n 1n {0.5/fclk-track_start-track_end-1n} {1/fclk})
vreset reset_source 0 pulse(0 {vdd} {50n+reset_after} 1n 1n {0.5/fclk+track_start-reset_after-reset_gap-1n} {1/fclk})
vlevel level 0 {reset_level}
xadc vout sample track_source reset_source level vddb 0 adc_front_end

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vout_unloaded) v(sample) v(xadc.track) v(xadc.trackb) v(xloaded.p2e) v(xloaded.p2v)
+ v(xloaded.xbq.n1) v(xunloaded.xbq.n1)
tran 5n $&stop_time
rusage all
let clk = v(clk)
let vout_loaded = v(vout)
let vout_unloaded = v(vout_unloaded)
let sample = v(sample)
let track = v(xadc.track)
let trackb = v(xadc.trackb)
let p2e = v(xloaded.p2e)
let p2v = v(xloaded.p2v)
let n1_loaded = v(xloaded.xbq.n1)
let n1_unloaded = v(xunloaded.xbq.n1)
wrdata wave.txt clk vout_loaded vout_unloaded sample track trackb p2e p2v n1_loaded n1_unloaded
.endc
.end
