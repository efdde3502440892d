* fujin_logic
.subckt fujin_logic vdd vss clk rst_n cal_en cmp code0 code1 code2 code3 code4 code5 ccode0 ccode1 ccode2 ccode3 done pre_en strobe tie supply={vdd}

* input receivers
xclk_in clk_rx clk vdd vss sg13g2_buf_1 ; buf_1, each pin sees one gate
xrst_in rst_rx rst_n vdd vss sg13g2_buf_1
xcal_in cal_rx cal_en vdd vss sg13g2_buf_1
xcmp_in cmp_rx cmp vdd vss sg13g2_buf_1
ain [clk_rx rst_rx cal_rx cmp_rx] [clk_d rst_d cal_d cmp_d] fujin_logic_receive

* search logic in Icarus
* signoff replaces $ROOT in every file that it inlines and links the module into
* the run folder, because ngspice lowers the case of sim_args. A direct run must
* do the same.
asar [clk_d rst_d cal_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d ccode3_d ccode2_d ccode1_d ccode0_d done_d pre_d strobe_d tie_d]
+ fujin_logic_sar

* output drivers
aout [code5_d code4_d code3_d code2_d code1_d code0_d ccode3_d ccode2_d ccode1_d ccode0_d done_d pre_d strobe_d tie_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a ccode3_a ccode2_a ccode1_a ccode0_a done_a pre_a strobe_a tie_a]
+ fujin_logic_drive
xcode5 code5 code5_a vdd vss sg13g2_buf_1 ; buf_1 into the DAC switch inverters
xcode4 code4 code4_a vdd vss sg13g2_buf_1
xcode3 code3 code3_a vdd vss sg13g2_buf_1
xcode2 code2 code2_a vdd vss sg13g2_buf_1
xcode1 code1 code1_a vdd vss sg13g2_buf_1
xcode0 code0 code0_a vdd vss sg13g2_buf_1
xccode3 ccode3 ccode3_a vdd vss sg13g2_buf_1 ; buf_1 into the constant trim switches
xccode2 ccode2 ccode2_a vdd vss sg13g2_buf_1
xccode1 ccode1 ccode1_a vdd vss sg13g2_buf_1
xccode0 ccode0 ccode0_a vdd vss sg13g2_buf_1
xdone done done_a vdd vss sg13g2_buf_2 ; buf_2 for the transmission gates and half unit
xpre pre_en pre_a vdd vss sg13g2_buf_1 ; buf_1, static enable
xstrobe strobe strobe_a vdd vss sg13g2_buf_4 ; buf_4 for fast latch clock edges
xtie tie tie_a vdd vss sg13g2_buf_1 ; buf_1 into the tie switches

* One threshold at mid-supply on purpose. A band between in_low and in_high
* passes x to Icarus, which then takes 0 to x and x to 1 as two clock edges.
.model fujin_logic_receive adc_bridge(in_low={0.5*supply} in_high={0.5*supply} rise_delay=50p fall_delay=50p)
.model fujin_logic_sar d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/fujin_sar.vvp"] delay=50p)
* Bridge levels are referred to node 0, so vss must be the ground node.
.model fujin_logic_drive dac_bridge(out_low=0 out_high={supply} out_undef={0.5*supply} t_rise=100p t_fall=100p)
.ends
