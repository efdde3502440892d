* fujin_buffer

.subckt fujin_buffer vdd vss col_rf col_ref vbn vbz done tie ccode0 ccode1 ccode2 ccode3 sense_p sense_n out_p out_n

* followers
xn_fp vdd gate_p sense_p vss sg13_lv_nmos w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; L 2u for matching and the low threshold of a long device
xn_fn vdd col_rf sense_n vss sg13_lv_nmos w=16u l=2u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* gate tie for the constant trim
* While tie is high both followers see col_rf, so the comparator sees only the follower and
* comparator offsets. The collectors sit within 0.25 V of vdd, where only a PMOS conducts.
xinvt tie_b tie vdd vss sg13g2_inv_1
xp_gref gate_p tie col_ref vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u so the comparator settles within 0.01 LSB at slow (0.0105 LSB with 1u); no DC current
xp_gtie gate_p tie_b col_rf vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sinks, 16 uA from vbn
xn_sp sense_p vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, saturated from about 0.12 V; 16 uA puts the follower near 1.6 kohm against the ADC and the preamp
xn_sn sense_n vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* constant trim, 15 units from vbz steered to either sink
* A unit moves sense_n down and sense_p up by about I_unit/g_m each, and the follower's g_m
* follows its PTAT sink, so a temperature-stable unit gives a shift that holds over temperature.
xinvc0 ccode0_b ccode0 vdd vss sg13g2_inv_1
xinvc1 ccode1_b ccode1 vdd vss sg13g2_inv_1
xinvc2 ccode2_b ccode2 vdd vss sg13g2_inv_1
xinvc3 ccode3_b ccode3 vdd vss sg13g2_inv_1
xn_t0 trim0 vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 71 nA, the vbz diode's unit
xn_tn0 sense_n ccode0 trim0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_tp0 sense_p ccode0_b trim0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_t1 trim1 vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_tn1 sense_n ccode1 trim1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_tp1 sense_p ccode1_b trim1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_t2 trim2 vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_tn2 sense_n ccode2 trim2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_tp2 sense_p ccode2_b trim2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_t3 trim3 vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_tn3 sense_n ccode3 trim3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_tp3 sense_p ccode3_b trim3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* half unit on sense_p while tied and on sense_n after, rounds the constant trim's result
xn_h0 half_mid vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two units in series, half a unit's current
xn_h1 half vbz half_mid vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_hp sense_p tie half vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_hn sense_n tie_b half vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* transmission gates to the pins, open while done is low
* The sense nodes sit near mid-supply, where both devices of a gate are weakest at slow. The
* PMOS wells are tied to the follower side to take the body effect off their threshold.
xinv done_b done vdd vss sg13g2_inv_1
xn_tgp out_p done sense_p vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; a few hundred ohm against the ADC's 2 pF a side at slow
xp_tgp out_p done_b sense_p sense_p sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xn_tgn out_n done sense_n vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xp_tgn out_n done_b sense_n sense_n sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u

.ends fujin_buffer
