* ota1 in preset: unity gain through its nmos switch, c2 sampling the tied a1
xo1p vdd 0 vbp vref g1p v1p vdd ota
vinj1p g1p n1p dc 0 ac 1
xf1p v1p vdd n1p 0 sg13_lv_nmos w=1u l=0.13u
xbank1p n1p a1p 0 0 0 0 r2_1p l2_1p 0 0 0 0 0 capbank
xp1p a1p vsg vdd 0 vdd 0 tgate
xt2_1p l2_1p a1p vdd 0 vdd 0 tgate
xr2_1p r2_1p vdd vref 0 sg13_lv_nmos w=1u l=0.13u
cw_n1p n1p 0 15f
cw_v1p v1p 0 30f

* ota2 in preset: unity gain, adc load
xo2p vdd 0 vbp vref g2p v2p vdd ota
vinj2p g2p n2p dc 0 ac 1
xf2p v2p vdd n2p 0 sg13_lv_nmos w=1u l=0.13u
xbank2p 0 0 n2p b2p 0 0 0 0 0 0 0 0 0 capbank
xp2p b2p vsg vdd 0 vdd 0 tgate
cload2p v2p 0 1p
cw_n2p n2p 0 15f
cw_v2p v2p 0 60f
