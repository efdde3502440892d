* ADC sampling load: 1 pF across the outputs through kit MOS switches, shorted while holding

.subckt fujin_adc_load vdd vss out_p out_n track
xinv track_b track vdd vss sg13g2_inv_1
xn_sp out_p track cap_p vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xp_sp out_p track_b cap_p out_p sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xn_sn out_n track cap_n vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xp_sn out_n track_b cap_n out_n sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xn_short cap_p track_b cap_n vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xc cap_p cap_n cap_cmim w=25.8u l=25.8u
.ends fujin_adc_load
