* model mismatch: one fixed-seed sample of the replica offset, the MSB steps and the comparator
* fujin_core and fujin_buffer with done high and no RF, and the comparator in the search state
* with both inputs on one node at the sense level. A copy of the latch's input pair, biased as
* diodes at the comparator's bias current, gives the latch's share.
.include {{header}}
.include {{netlist}}
{{reference}}
.include {{benches}}/rf_source.inc
.include {{benches}}/adc_load.inc

* supplies and references
vdd vdd 0 {vdd}
biptat vdd iptat i=5u*(temper+273.15)/300.15

* code 100000, stepped to 011111 at 1 ns
* A fresh operating point at code 011111 failed for one sample at fast, so the step is a transient
* from the converged mid code.
vcode5 code5 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vcode4 code4 0 pwl(0 0 1n 0 1.1n {vdd})
vcode3 code3 0 pwl(0 0 1n 0 1.1n {vdd})
vcode2 code2 0 pwl(0 0 1n 0 1.1n {vdd})
vcode1 code1 0 pwl(0 0 1n 0 1.1n {vdd})
vcode0 code0 0 pwl(0 0 1n 0 1.1n {vdd})
vdone done 0 {vdd}
vtrack track 0 0

* ccode 1000, stepped to 0111 at 60 ns
vccode3 ccode3 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vccode2 ccode2 0 pwl(0 0 60n 0 60.1n {vdd})
vccode1 ccode1 0 pwl(0 0 60n 0 60.1n {vdd})
vccode0 ccode0 0 pwl(0 0 60n 0 60.1n {vdd})
vtie tie 0 0

* both inputs terminated, no RF
xdummy_rf rf_in fujin_rf_dummy
xdummy_ref rf_ref fujin_rf_dummy

xcore vdd 0 rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp fujin_core
xztc vdd 0 vbn vbz fujin_ztc
xbuf vdd 0 col_rf col_ref vbn vbz done tie ccode0 ccode1 ccode2 ccode3 sense_p sense_n out_p out_n fujin_buffer
xadc vdd 0 out_p out_n track fujin_adc_load

* comparator, inputs at the sense level
vcm cm 0 {{sense_voltage}}
vdin cm cmp_p dc 0 ac 1
vpre pre_en 0 {vdd}
vstrobe strobe 0 0
xcmp vdd 0 cmp_p cm ibias_cmp pre_en strobe cmp fujin_comparator
xload cmp_l cmp vdd 0 sg13g2_inv_1

* latch input pair copies
ilatch_a latch_a 0 {{latch_current}}
xlatch_a latch_a latch_a vdd vdd {{latch_device}}
ilatch_b latch_b 0 {{latch_current}}
xlatch_b latch_b latch_b vdd vdd {{latch_device}}

.options method=trap reltol=1e-4 rshunt=1e12

.control
set num_threads=1
option temp={{temp}}
echo "# name value" > mismatch.txt

* mid code
* A sample whose plain operating point fails is run again with optran here, which then serves
* the ac and tran below as well.
{{operating_point}}
op
let out32 = v(out_p) - v(out_n)
let follower = (v(col_ref) - v(sense_p)) - (v(col_rf) - v(sense_n))
let collector = v(col_ref) - v(col_rf)
let preamp = v(xcmp.pa) - v(xcmp.pb)
let latch = v(latch_a) - v(latch_b)
echo "output_32 $&out32" >> mismatch.txt
echo "follower_offset $&follower" >> mismatch.txt
echo "collector_offset $&collector" >> mismatch.txt
echo "preamp_output $&preamp" >> mismatch.txt
echo "latch_pair_offset $&latch" >> mismatch.txt

* preamp gain, signed
ac lin 1 1k 1k
let gain = real(v(xcmp.pa) - v(xcmp.pb))
echo "preamp_gain $&gain" >> mismatch.txt

* the code below, 15 collector time constants after its step, then ccode 0111
* The sense nodes settle to the ccode step with a time constant under 1 ns after a 3 mV kick from
* the steering switches, so 10 ns leaves well under 0.1% of it.
tran 0.1n 70n
meas tran outp31 find v(out_p) at=60n
meas tran outn31 find v(out_n) at=60n
meas tran outp7 find v(out_p) at=70n
meas tran outn7 find v(out_n) at=70n
let out31 = outp31 - outn31
let constant_step = out31 - (outp7 - outn7)
echo "output_31 $&out31" >> mismatch.txt
echo "constant_step $&constant_step" >> mismatch.txt
echo "done" >> mismatch.txt
.endc
.end
