* powerdown: supply current with enable low, clock running and clock stopped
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

vensrc ensrc 0 0
vsig vinsrc 0 {vsg}
xdut vdd 0 clk en ready iref vsg vref vin vout coobiq

* the adc's front end on VOUT, idle: its switch stays open while EN is low and its capacitor is
* held at the reset level, so only the off switch's leakage reaches VOUT
.param sample_cap=1p
vtrack track_source 0 0
vreset reset_source 0 {vdd}
vlevel level 0 0
xadc vout sample track_source reset_source level vddb 0 adc_front_end

* second macro with its clock held low
vdd_stopped vdd_stopped 0 {vdd}
viref_stopped iref_stopped iref_source_stopped 0
xiref_stopped iref_source_stopped reference_mirror
xclk_stopped clk_stopped 0 vddb 0 sg13g2_buf_1
xen_stopped en_stopped 0 vddb 0 sg13g2_buf_1
rpre_stopped vsg vin_stopped 5k
cpre_stopped vin_stopped 0 20p
cload_stopped vout_stopped 0 1p
xstopped vdd_stopped 0 clk_stopped en_stopped ready_stopped iref_stopped vsg vref vin_stopped vout_stopped coobiq

* the reference current is taken as it flows out of each pin
.save i(vdd) i(vdd_stopped) i(viref) i(viref_stopped)
.tran 5n 4.55u
.meas tran running_mean avg i(vdd) from=0.55u to=4.55u
.meas tran stopped_mean avg i(vdd_stopped) from=0.55u to=4.55u
.meas tran reference_mean avg i(viref) from=0.55u to=4.55u
.meas tran reference_stopped_mean avg i(viref_stopped) from=0.55u to=4.55u
.meas tran ipd_ua param='(-running_mean-reference_mean)*1e6'
.meas tran ipd_stopped_ua param='(-stopped_mean-reference_stopped_mean)*1e6'
.meas tran ipd_clocked_ua param='ipd_ua-ipd_stopped_ua'
.end
