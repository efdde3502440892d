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
* A bit's switches are as wide as its units, so every unit sees the same drain voltage at every code.
* The LSB's switches can't be narrower than 0.3u, so its unit sees 0.7 mV more, about 0.04% of its current at -40 C.
xp_u0 src0 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1 ; unit 4u by 4u, W/L of 1 for weak to moderate inversion, 16 um^2 for its match
xp_on0 col_ref code0_b src0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1 ; the narrowest contacted switch, 0.7 mV at a unit's current
xp_off0 vss code0 src0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xp_u1 src1 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xp_on1 col_ref code1_b src1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1 ; 0.15u a unit from here on, 1.4 mV at every unit's current
xp_off1 vss code1 src1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xp_u2 src2 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xp_on2 col_ref code2_b src2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xp_off2 vss code2 src2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xp_u3 src3 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xp_on3 col_ref code3_b src3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=1
xp_off3 vss code3 src3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=1
xp_u4 src4 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xp_on4 col_ref code4_b src4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=1
xp_off4 vss code4 src4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=1
xp_u5 src5 vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=32
xp_on5 col_ref code5_b src5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.63p ad=1.63p ps=10.3u pd=10.3u m=1
xp_off5 vss code5 src5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.63p ad=1.63p ps=10.3u pd=10.3u m=1

* 32 fixed units into col_rf, so codes cover both signs
xp_fix srcf vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=32
xp_onf col_rf vss srcf vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.63p ad=1.63p ps=10.3u pd=10.3u m=1 ; always on, as wide as the MSB's switch

* half unit into col_rf during the search, rounds the result to half an LSB
xp_half0 srch_mid vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1 ; two units in series, half a unit's current
xp_half1 srch vbp_dac srch_mid vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xp_onh col_rf done srch vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xp_offh vss done_b srch vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1

.ends fujin_dac
