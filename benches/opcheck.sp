* opcheck: saturation margin of every ota device, inputs at 0.30 V, output at rest and at the signal extremes
.include ../circuits/bias.spice
.include ../circuits/ota.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
iiref iref 0 {iref}
xbias vdd 0 iref vbp bias

* output at 0.25 V
xo25 vdd 0 vbp vref inn_o25 out_o25 vdd ota
vlevel_o25 level_o25 0 0.35
rfb_o25 out_o25 inn_o25 1meg
rlevel_o25 inn_o25 level_o25 1meg
cload_o25 out_o25 0 1p

* output at 0.3 V
xo30 vdd 0 vbp vref inn_o30 out_o30 vdd ota
rfb_o30 out_o30 inn_o30 1
cload_o30 out_o30 0 1p

* output at 0.45 V
xo45 vdd 0 vbp vref inn_o45 out_o45 vdd ota
vlevel_o45 level_o45 0 0.15
rfb_o45 out_o45 inn_o45 1meg
rlevel_o45 inn_o45 level_o45 1meg
cload_o45 out_o45 0 1p

* output at 0.65 V
xo65 vdd 0 vbp vref inn_o65 out_o65 vdd ota
vlevel_o65 level_o65 0 -0.05
rfb_o65 out_o65 inn_o65 1meg
rlevel_o65 inn_o65 level_o65 1meg
cload_o65 out_o65 0 1p

.control
op
let m_o25_xm1 = 1000*(abs(@n.xo25.xm1.nsg13_lv_pmos[vds]) - abs(@n.xo25.xm1.nsg13_lv_pmos[vdss]))
let m_o25_xm2 = 1000*(abs(@n.xo25.xm2.nsg13_lv_pmos[vds]) - abs(@n.xo25.xm2.nsg13_lv_pmos[vdss]))
let m_o25_xm3 = 1000*(abs(@n.xo25.xm3.nsg13_lv_nmos[vds]) - abs(@n.xo25.xm3.nsg13_lv_nmos[vdss]))
let m_o25_xm4 = 1000*(abs(@n.xo25.xm4.nsg13_lv_nmos[vds]) - abs(@n.xo25.xm4.nsg13_lv_nmos[vdss]))
let m_o25_xm5 = 1000*(abs(@n.xo25.xm5.nsg13_lv_pmos[vds]) - abs(@n.xo25.xm5.nsg13_lv_pmos[vdss]))
let m_o25_xm6 = 1000*(abs(@n.xo25.xm6.nsg13_lv_nmos[vds]) - abs(@n.xo25.xm6.nsg13_lv_nmos[vdss]))
let m_o25_xm7 = 1000*(abs(@n.xo25.xm7.nsg13_lv_pmos[vds]) - abs(@n.xo25.xm7.nsg13_lv_pmos[vdss]))
let m_o30_xm1 = 1000*(abs(@n.xo30.xm1.nsg13_lv_pmos[vds]) - abs(@n.xo30.xm1.nsg13_lv_pmos[vdss]))
let m_o30_xm2 = 1000*(abs(@n.xo30.xm2.nsg13_lv_pmos[vds]) - abs(@n.xo30.xm2.nsg13_lv_pmos[vdss]))
let m_o30_xm3 = 1000*(abs(@n.xo30.xm3.nsg13_lv_nmos[vds]) - abs(@n.xo30.xm3.nsg13_lv_nmos[vdss]))
let m_o30_xm4 = 1000*(abs(@n.xo30.xm4.nsg13_lv_nmos[vds]) - abs(@n.xo30.xm4.nsg13_lv_nmos[vdss]))
let m_o30_xm5 = 1000*(abs(@n.xo30.xm5.nsg13_lv_pmos[vds]) - abs(@n.xo30.xm5.nsg13_lv_pmos[vdss]))
let m_o30_xm6 = 1000*(abs(@n.xo30.xm6.nsg13_lv_nmos[vds]) - abs(@n.xo30.xm6.nsg13_lv_nmos[vdss]))
let m_o30_xm7 = 1000*(abs(@n.xo30.xm7.nsg13_lv_pmos[vds]) - abs(@n.xo30.xm7.nsg13_lv_pmos[vdss]))
let m_o45_xm1 = 1000*(abs(@n.xo45.xm1.nsg13_lv_pmos[vds]) - abs(@n.xo45.xm1.nsg13_lv_pmos[vdss]))
let m_o45_xm2 = 1000*(abs(@n.xo45.xm2.nsg13_lv_pmos[vds]) - abs(@n.xo45.xm2.nsg13_lv_pmos[vdss]))
let m_o45_xm3 = 1000*(abs(@n.xo45.xm3.nsg13_lv_nmos[vds]) - abs(@n.xo45.xm3.nsg13_lv_nmos[vdss]))
let m_o45_xm4 = 1000*(abs(@n.xo45.xm4.nsg13_lv_nmos[vds]) - abs(@n.xo45.xm4.nsg13_lv_nmos[vdss]))
let m_o45_xm5 = 1000*(abs(@n.xo45.xm5.nsg13_lv_pmos[vds]) - abs(@n.xo45.xm5.nsg13_lv_pmos[vdss]))
let m_o45_xm6 = 1000*(abs(@n.xo45.xm6.nsg13_lv_nmos[vds]) - abs(@n.xo45.xm6.nsg13_lv_nmos[vdss]))
let m_o45_xm7 = 1000*(abs(@n.xo45.xm7.nsg13_lv_pmos[vds]) - abs(@n.xo45.xm7.nsg13_lv_pmos[vdss]))
let m_o65_xm1 = 1000*(abs(@n.xo65.xm1.nsg13_lv_pmos[vds]) - abs(@n.xo65.xm1.nsg13_lv_pmos[vdss]))
let m_o65_xm2 = 1000*(abs(@n.xo65.xm2.nsg13_lv_pmos[vds]) - abs(@n.xo65.xm2.nsg13_lv_pmos[vdss]))
let m_o65_xm3 = 1000*(abs(@n.xo65.xm3.nsg13_lv_nmos[vds]) - abs(@n.xo65.xm3.nsg13_lv_nmos[vdss]))
let m_o65_xm4 = 1000*(abs(@n.xo65.xm4.nsg13_lv_nmos[vds]) - abs(@n.xo65.xm4.nsg13_lv_nmos[vdss]))
let m_o65_xm5 = 1000*(abs(@n.xo65.xm5.nsg13_lv_pmos[vds]) - abs(@n.xo65.xm5.nsg13_lv_pmos[vdss]))
let m_o65_xm6 = 1000*(abs(@n.xo65.xm6.nsg13_lv_nmos[vds]) - abs(@n.xo65.xm6.nsg13_lv_nmos[vdss]))
let m_o65_xm7 = 1000*(abs(@n.xo65.xm7.nsg13_lv_pmos[vds]) - abs(@n.xo65.xm7.nsg13_lv_pmos[vdss]))
print m_o25_xm1 m_o25_xm2 m_o25_xm3 m_o25_xm4 m_o25_xm5 m_o25_xm6 m_o25_xm7 m_o30_xm1 m_o30_xm2 m_o30_xm3 m_o30_xm4 m_o30_xm5 m_o30_xm6 m_o30_xm7
print m_o45_xm1 m_o45_xm2 m_o45_xm3 m_o45_xm4 m_o45_xm5 m_o45_xm6 m_o45_xm7 m_o65_xm1 m_o65_xm2 m_o65_xm3 m_o65_xm4 m_o65_xm5 m_o65_xm6 m_o65_xm7
compose margins values ($&m_o30_xm1) ($&m_o30_xm2) ($&m_o30_xm3) ($&m_o30_xm4) ($&m_o30_xm5) ($&m_o30_xm6) ($&m_o30_xm7) ($&m_o45_xm1) ($&m_o45_xm2) ($&m_o45_xm3) ($&m_o45_xm4) ($&m_o45_xm5) ($&m_o45_xm6) ($&m_o45_xm7)
compose swing_margins values ($&m_o25_xm1) ($&m_o25_xm2) ($&m_o25_xm3) ($&m_o25_xm4) ($&m_o25_xm5) ($&m_o25_xm6) ($&m_o25_xm7) ($&m_o65_xm1) ($&m_o65_xm2) ($&m_o65_xm3) ($&m_o65_xm4) ($&m_o65_xm5) ($&m_o65_xm6) ($&m_o65_xm7)
let min_margin_mv = vecmin(margins)
let swing_margin_mv = vecmin(swing_margins)
print min_margin_mv swing_margin_mv
.endc
.end
