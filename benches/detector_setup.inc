* fujin_core and fujin_buffer with code 100000, ccode 1000 and done high, RF drive from v(env), the ADC switched by v(track)

.include rf_source.inc
.include adc_load.inc

* supplies and references
vdd vdd 0 {vdd}
biptat vdd iptat i=5u*(temper+273.15)/300.15

* code and done from the logic's supply
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vdone done 0 {vdd}
vccode3 ccode3 0 {vdd}
vccode2 ccode2 0 0
vccode1 ccode1 0 0
vccode0 ccode0 0 0
vtie tie 0 0

* RF drive and the replica's terminated network
xdrive env rf_in fujin_rf_drive
xdummy rf_ref fujin_rf_dummy
xprobe oc fujin_rf_probe

* blocks (each bench loads ibias_cmp itself)
xcore vdd 0 rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp fujin_core
xztc vdd 0 vbn vbz fujin_ztc
xbuf vdd 0 col_rf col_ref vbn vbz done tie ccode0 ccode1 ccode2 ccode3 sense_p sense_n out_p out_n fujin_buffer
xadc vdd 0 out_p out_n track fujin_adc_load

* rshunt: the cold operating point stalls on the HBTs' self-heating without a path to ground at every node
.options method=trap reltol=1e-4 rshunt=1e12
