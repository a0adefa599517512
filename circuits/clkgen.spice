.subckt clkgen VDD VSS CK EN PRESET P1 P1B P2 P2B P1E P2E P1V P2V

* inputs
* both phases follow CK by about 4 ns, so that VOUT still holds its phase-2 value for some
* nanoseconds after the CLK pin rises and an adc can sample it on that edge
xrck CK ck_rc VSS rppd w=0.5u l=86u $ about 45 kOhm, as the return resistors
xcck ck_rc VSS cap_cmim w=9u l=9u $ 120 fF, crosses mid-supply 3 to 5 ns after CK
xck_n ckb ck_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one start gate and one inverter
xck_p ckb ck_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for a balanced edge
xckd_n ckd ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives one start gate only
xckd_p ckd ckb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos for a balanced edge
xen_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static while running, kept small for leakage
xen_p enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static while running, kept small for leakage

* preset release
* delay PRESET past the end of the preset's phase 2, because it falls only 0.1 to 0.3 ns after the CK
* edge that ends that phase, which the phases follow by about 4 ns, and would otherwise leave a runt on P2V
xrpreset PRESET preset_late VSS rppd w=0.5u l=86u $ about 45 kOhm, as the input resistor
xcpreset preset_late VSS cap_cmim w=11u l=11u $ 180 fF, one and a half times the input delay

* phase 1 start
* a phase starts only once the other phase's return node falls below the nmos threshold, so the
* non-overlap is set by the return rc, which spreads 1.7 to 1 over the corners where gate delays spread 2.5 to 1
xstart1_na start1 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart1_nb start1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart1_nc start1 return2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart1_pa start1_top enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall
xstart1_pb start1_middle ckb start1_top VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall
xstart1_pc start1 return2 start1_middle VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall

* phase 1 early outputs
xearly1_n early1b start1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two gates and the lead resistor
xearly1_p early1b start1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two gates and the lead resistor
xp1e_n P1E early1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp1e_p P1E early1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp1v_na P1V early1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp1v_nb P1V preset_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp1v_pa p1v_top preset_late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series for the 60 fF rise
xp1v_pb P1V early1b p1v_top VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series for the 60 fF rise

* phase 1 main outputs
xrlead1 early1b lead1 VSS rppd w=0.5u l=24u $ about 12 kOhm, sets the early lead with the capacitor below
xclead1 lead1 VSS cap_cmim w=8u l=8u $ 96 fF, lead of 1.5 ns at ff and -20 C
xp1_n P1 lead1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ 150 fF edge of 1.1 to 2.6 ns over the corners
xp1_p P1 lead1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ off in power-down, width set by leakage
xp1b_n P1B P1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same as the P1 driver so both edges match
xp1b_p P1B P1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same as the P1 driver so both edges match

* phase 1 return
xrreturn1 P1 return1 VSS rppd w=0.5u l=86u $ about 45 kOhm, sets the non-overlap with the capacitor below
xcreturn1 return1 VSS cap_cmim w=9u l=9u $ 120 fF, non-overlap of 3.2 ns at ff and -20 C

* phase 2 start
xstart2_na start2 ckd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart2_nb start2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart2_nc start2 return1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loaded by one inverter
xstart2_pa start2_top enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall
xstart2_pb start2_middle ckd start2_top VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall
xstart2_pc start2 return1 start2_middle VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, rise close to the nmos fall

* phase 2 early outputs
xearly2_n early2b start2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two gates and the lead resistor
xearly2_p early2b start2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two gates and the lead resistor
xp2e_n P2E early2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp2e_p P2E early2b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp2v_na P2V early2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp2v_nb P2V preset_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 60 fF edge near 1 ns at ss
xp2v_pa p2v_top preset_late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series for the 60 fF rise
xp2v_pb P2V early2b p2v_top VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series for the 60 fF rise

* phase 2 main outputs
xrlead2 early2b lead2 VSS rppd w=0.5u l=24u $ about 12 kOhm, sets the early lead with the capacitor below
xclead2 lead2 VSS cap_cmim w=8u l=8u $ 96 fF, lead of 1.5 ns at ff and -20 C
xp2_n P2 lead2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ 150 fF edge of 1.1 to 2.6 ns over the corners
xp2_p P2 lead2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ off in power-down, width set by leakage
xp2b_n P2B P2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same as the P2 driver so both edges match
xp2b_p P2B P2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same as the P2 driver so both edges match

* phase 2 return
xrreturn2 P2 return2 VSS rppd w=0.5u l=86u $ about 45 kOhm, sets the non-overlap with the capacitor below
xcreturn2 return2 VSS cap_cmim w=9u l=9u $ 120 fF, non-overlap of 3.2 ns at ff and -20 C

.ends clkgen
