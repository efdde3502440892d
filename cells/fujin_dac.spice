* fujin_dac

.subckt fujin_dac vdd vss vbp_dac code0 code1 code2 code3 code4 code5 done col_rf col_ref

* local inverters
xinv0 code0_b code0 vdd vss sg13g2_inv_1
xinv1 code1_b code1 vdd vss sg13g2_inv_1
xinv2 code2_b code2 vdd vss sg13g2_inv_1
xinv3 code3_b code3 vdd vss sg13g2_inv_1
xinv4 code4_b code4 vdd vss sg13g2_inv_1
xinv5 code5_b code5 vdd vss sg13g2_inv_1
xinvd done_b done vdd vss sg13g2_inv_1

* binary units into col_ref, dumped to vss when the bit is low
xp_u0 src0 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit W 1u L 8u, about 91 nA, weak inversion so 0.1 V keeps it saturated
xp_on0 col_ref code0_b src0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off0 vss code0 src0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_u1 src1 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_on1 col_ref code1_b src1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off1 vss code1 src1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_u2 src2 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_on2 col_ref code2_b src2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off2 vss code2 src2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_u3 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_on3 col_ref code3_b src3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off3 vss code3 src3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_u4 src4 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_on4 col_ref code4_b src4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off4 vss code4 src4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_u5 src5 vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_on5 col_ref code5_b src5 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_off5 vss code5 src5 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 32 fixed units into col_rf, so codes cover both signs
xp_fix srcf vbp_dac vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_onf col_rf vss srcf vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, matches the switch drop of the code units

* half unit into col_rf during the search, rounds the result to half an LSB
xp_half srch vbp_dac vdd vdd sg13_lv_pmos w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the unit length, half its current
xp_onh col_rf done srch vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_offh vss done_b srch vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


.ends fujin_dac
