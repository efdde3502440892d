* fujin_core
.include fujin_detector.spice
.include fujin_bias.spice
.include fujin_dac.spice

.subckt fujin_core vdd vss rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp
xdet vdd vss rf_in rf_ref vb_hbt col_rf col_ref fujin_detector
xbias vdd vss iptat vbn vb_hbt vbp_dac ibias_cmp fujin_bias
xdac vdd vss vbp_dac code0 code1 code2 code3 code4 code5 done col_rf col_ref fujin_dac
.ends fujin_core
