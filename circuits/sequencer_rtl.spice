.subckt sequencer_rtl VDD VSS CLK EN BIAS_EN CLK_EN GCLK PRESET READY

* inputs
* one fixed threshold serves every supply, because CLK and EN come from rail-to-rail buffers
ainput [%vd(CLK VSS) %vd(EN VSS)] [clock enable] sequencer_input
.model sequencer_input adc_bridge in_low=0.55 in_high=0.55

* logic
alogic [clock enable] [bias_en_logic clk_en_logic gclk_logic preset_n_logic ready_logic] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]

* outputs
aoutput [bias_en_logic clk_en_logic gclk_logic preset_n_logic ready_logic]
+ [%vd(bias_en_core VSS) %vd(clk_en_core VSS) %vd(gclk_core VSS) %vd(preset_n_core VSS) %vd(ready_core VSS)]
+ sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=1n t_fall=1n

xbuffer_bias_en BIAS_EN bias_en_core VDD VSS sg13g2_buf_1
xbuffer_clk_en CLK_EN clk_en_core VDD VSS sg13g2_buf_1
xbuffer_gclk GCLK gclk_core VDD VSS sg13g2_buf_1
xinverter_preset PRESET preset_n_core VDD VSS sg13g2_inv_1
xbuffer_ready READY ready_core VDD VSS sg13g2_buf_1

.ends sequencer_rtl
