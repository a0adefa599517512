* ratios: plate-to-plate capacitance of every array of the bank, each bottom plate driven in turn
.include ../circuits/capbank.spice

xbank ca_t ca_b cb_t cb_b c1_t c1_b c2_t c2_b c3_t c3_b c4_t c4_b 0 capbank

* top plates at the reference through ammeters, bottom plates from sources driven one at a time
* the bottom plates sit at the supply, the top of the range that the tgates give them, so that a
* voltage coefficient of the MIM would show at its worst
vca_t ca_t 0 dc {vref}
vcb_t cb_t 0 dc {vref}
vc1_t c1_t 0 dc {vref}
vc2_t c2_t 0 dc {vref}
vc3_t c3_t 0 dc {vref}
vc4_t c4_t 0 dc {vref}
vca_b ca_b 0 dc {vdd} ac 0
vcb_b cb_b 0 dc {vdd} ac 0
vc1_b c1_b 0 dc {vdd} ac 0
vc2_b c2_b 0 dc {vdd} ac 0
vc3_b c3_b 0 dc {vdd} ac 0
vc4_b c4_b 0 dc {vdd} ac 0

.control
set wr_singlescale
set wr_vecnames
foreach array ca cb c1 c2 c3 c4
  alter v{$array}_b acmag=1
  ac lin 1 1meg 1meg
  let ca = i(vca_t)
  let cb = i(vcb_t)
  let c1 = i(vc1_t)
  let c2 = i(vc2_t)
  let c3 = i(vc3_t)
  let c4 = i(vc4_t)
  wrdata drive_{$array}.txt ca cb c1 c2 c3 c4
  alter v{$array}_b acmag=0
end
.endc
.end
