* ADC sampling load: 1 pF across the outputs through kit MOS switches, shorted while holding

.subckt fujin_adc_load vdd vss out_p out_n track
xinv track_b track vdd vss sg13g2_inv_1
xn_sp out_p track cap_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_sp out_p track_b cap_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sn out_n track cap_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_sn out_n track_b cap_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_short cap_p track_b cap_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc cap_p cap_n cap_cmim w=25.8u l=25.8u
.ends fujin_adc_load
