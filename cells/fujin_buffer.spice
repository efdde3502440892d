* fujin_buffer

.subckt fujin_buffer vdd vss col_rf col_ref vbn done sense_p sense_n out_p out_n

* followers
xn_fp vdd col_ref sense_p vss sg13_lv_nmos w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; L 2u for matching and the low threshold of a long device
xn_fn vdd col_rf sense_n vss sg13_lv_nmos w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* sinks, 16 uA from vbn
xn_sp sense_p vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, saturated from about 0.12 V; 16 uA puts the follower near 1.6 kohm against the ADC and the preamp
xn_sn sense_n vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* transmission gates to the pins, open while done is low
* The sense nodes sit near mid-supply, where both devices of a gate are weakest at slow. The
* PMOS wells are tied to the follower side to take the body effect off their threshold.
xinv done_b done vdd vss sg13g2_inv_1
xn_tgp out_p done sense_p vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; a few hundred ohm against the ADC's 2 pF a side at slow
xp_tgp out_p done_b sense_p sense_p sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xn_tgn out_n done sense_n vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xp_tgn out_n done_b sense_n sense_n sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u

.ends fujin_buffer
