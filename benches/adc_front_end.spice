* adc sampling front end on the bench supply
* track and reset switches are kit transmission gates of sg13_lv_nmos w=8u and sg13_lv_pmos
* w=16u at l=0.13u, so their channel charge and overlap reach the capacitor and the output
.subckt adc_front_end IN SAMPLE TRACK_SOURCE RESET_SOURCE LEVEL VDDB VSS

* switch drivers
xtrack_buffer track TRACK_SOURCE VDDB VSS sg13g2_buf_1
xtrack_inverter trackb TRACK_SOURCE VDDB VSS sg13g2_inv_1
xreset_buffer reset RESET_SOURCE VDDB VSS sg13g2_buf_1
xreset_inverter resetb RESET_SOURCE VDDB VSS sg13g2_inv_1

* track switch
xtrack_n IN track SAMPLE VSS sg13_lv_nmos w=8u l=0.13u ng=1
xtrack_p IN trackb SAMPLE VDDB sg13_lv_pmos w=16u l=0.13u ng=1

* reset switch
xreset_n LEVEL reset SAMPLE VSS sg13_lv_nmos w=8u l=0.13u ng=1
xreset_p LEVEL resetb SAMPLE VDDB sg13_lv_pmos w=16u l=0.13u ng=1

csample SAMPLE VSS {sample_cap}
.ends adc_front_end
