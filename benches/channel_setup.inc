* fujin_channel with its logic, bench supplies, clock and controls, the ADC and the controller's inputs

.include ../cells/fujin_channel.spice
.include rf_source.inc
.include adc_load.inc

* the IP's supply, and bench supplies kept apart so that i(vdd) is the IP's own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biptat vbench iptat i=5u*(temper+273.15)/300.15

* clock, reset and calibration enable through 50 ohm with 100 ps edges
* Rising clock edges at 50 ns + k 100 ns, reset released at 330 ns, so the last strobe falls at 1500 ns.
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 330n 0 330.1n {vdd})
rrst rst_s rst_n 50
vcal cal_s 0 {vdd}
rcal cal_s cal_en 50

* ADC: tracks 500 ns of every 1 us, a track start 3 ns before the last strobe
* track_start is swept by hand across the clock period (benches/records.toml)
.param track_start=497n
vtrack track_s 0 pulse(0 {vdd} {track_start} 100p 100p 500n 1000n)
rtrack track_s track 50
xadc vbench 0 out_p out_n track fujin_adc_load

* RF drive and the replica's terminated network
xdrive env rf_in fujin_rf_drive
xdummy rf_ref fujin_rf_dummy

* the channel, and the controller's gate inputs on done and the code
xdut vdd 0 rf_in rf_ref iptat clk rst_n cal_en out_p out_n done code0 code1 code2 code3 code4 code5 ccode0 ccode1 ccode2 ccode3 fujin_channel
xload_done done_l done vbench 0 sg13g2_inv_1
xload_c0 code0_l code0 vbench 0 sg13g2_inv_1
xload_c1 code1_l code1 vbench 0 sg13g2_inv_1
xload_c2 code2_l code2 vbench 0 sg13g2_inv_1
xload_c3 code3_l code3 vbench 0 sg13g2_inv_1
xload_c4 code4_l code4 vbench 0 sg13g2_inv_1
xload_c5 code5_l code5 vbench 0 sg13g2_inv_1
xload_cc0 ccode0_l ccode0 vbench 0 sg13g2_inv_1
xload_cc1 ccode1_l ccode1 vbench 0 sg13g2_inv_1
xload_cc2 ccode2_l ccode2 vbench 0 sg13g2_inv_1
xload_cc3 ccode3_l ccode3 vbench 0 sg13g2_inv_1

