* coobiq macro

.subckt coobiq_core VDD VSS IREF VSG VREF VIN VOUT BIAS_EN CLK_EN GCLK PRESET
xbias VDD VSS IREF vbp bias
xclk VDD VSS GCLK CLK_EN PRESET p1 p1b p2 p2b p1e p2e p1v p2v clkgen
xbq VDD VSS VIN VSG VREF v1 VOUT BIAS_EN PRESET p1 p1b p2 p2b p1e p2e p1v p2v vbp biquad

* wire loads, estimated: phase lines run along the switch rows
cw_p1 p1 VSS 40f
cw_p1b p1b VSS 40f
cw_p2 p2 VSS 40f
cw_p2b p2b VSS 40f
cw_p1e p1e VSS 25f
cw_p2e p2e VSS 25f
cw_p1v p1v VSS 25f
cw_p2v p2v VSS 25f
cw_vbp vbp VSS 30f
cw_en BIAS_EN VSS 20f
cw_preset PRESET VSS 30f
cw_vin VIN VSS 30f
cw_vout VOUT VSS 30f
.ends coobiq_core

* gate-level sequencer, for the supply, power-down and wake-up benches
.subckt coobiq VDD VSS CLK EN READY IREF VSG VREF VIN VOUT
xseq VDD VSS CLK EN bias_en clk_en gclk preset READY sequencer
xcore VDD VSS IREF VSG VREF VIN VOUT bias_en clk_en gclk preset coobiq_core
.ends coobiq

* sequencer rtl through d_cosim, for the long benches
.subckt coobiq_rtl VDD VSS CLK EN READY IREF VSG VREF VIN VOUT
xseq VDD VSS CLK EN bias_en clk_en gclk preset READY sequencer_rtl
xcore VDD VSS IREF VSG VREF VIN VOUT bias_en clk_en gclk preset coobiq_core
.ends coobiq_rtl
