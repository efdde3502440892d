* fujin_channel
.include fujin_core.spice
.include fujin_ztc.spice
.include fujin_buffer.spice
.include fujin_comparator.spice
.include fujin_logic.spice

.subckt fujin_channel vdd vss rf_in rf_ref iptat clk rst_n cal_en out_p out_n done code0 code1 code2 code3 code4 code5 ccode0 ccode1 ccode2 ccode3
xcore vdd vss rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp fujin_core
xztc vdd vss vbn vbz fujin_ztc
xbuf vdd vss col_rf col_ref vbn vbz done tie ccode0 ccode1 ccode2 ccode3 sense_p sense_n out_p out_n fujin_buffer
xcmp vdd vss sense_p sense_n ibias_cmp pre_en strobe cmp fujin_comparator
xlogic vdd vss clk rst_n cal_en cmp code0 code1 code2 code3 code4 code5 ccode0 ccode1 ccode2 ccode3 done pre_en strobe tie fujin_logic

* wire loads between the blocks
xw_sp sense_p vss cparasitic c=15f
xw_sn sense_n vss cparasitic c=15f
xw_cmp cmp vss cparasitic c=10f
xw_strobe strobe vss cparasitic c=20f
xw_pre pre_en vss cparasitic c=10f
xw_done done vss cparasitic c=30f
xw_c0 code0 vss cparasitic c=15f
xw_c1 code1 vss cparasitic c=15f
xw_c2 code2 vss cparasitic c=15f
xw_c3 code3 vss cparasitic c=15f
xw_c4 code4 vss cparasitic c=15f
xw_c5 code5 vss cparasitic c=15f
xw_cc0 ccode0 vss cparasitic c=15f
xw_cc1 ccode1 vss cparasitic c=15f
xw_cc2 ccode2 vss cparasitic c=15f
xw_cc3 ccode3 vss cparasitic c=15f
xw_tie tie vss cparasitic c=15f
xw_vbz vbz vss cparasitic c=20f
xw_bias ibias_cmp vss cparasitic c=20f
xw_vbn vbn vss cparasitic c=20f
.ends fujin_channel
