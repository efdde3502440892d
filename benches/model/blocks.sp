* model blocks: fujin_core and fujin_buffer at code 100000, ccode 1000 with done high, no RF
* Operating point, the base swing at 94 GHz, the collector's load and the constant trim's LSB, at
* each temperature. The run folder's script fills in the words in double braces.
.include {{header}}
.include {{netlist}}
{{reference}}
.include {{benches}}/rf_source.inc
.include {{benches}}/adc_load.inc
.include {{benches}}/cmp_bias_load.inc

* supplies and references
vdd vdd 0 {vdd}
biptat vdd iptat i=5u*(temper+273.15)/300.15

* code and done
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vdone done 0 {vdd}
vtrack track 0 0
vtie tie 0 0
vccode3 ccode3 0 {vdd}
vccode2 ccode2 0 0
vccode1 ccode1 0 0
vccode0 ccode0 0 0

* RF drive for AC, 1 V behind the source network
vrf s 0 dc 0 ac 1
rsrc s src 50
xnet src rf_in fujin_rf_network
xdummy rf_ref fujin_rf_dummy
xprobe oc fujin_rf_probe

* test current into the RF collector
itest 0 col_rf dc 0 ac 0

xcore vdd 0 rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp fujin_core
xztc vdd 0 vbn vbz fujin_ztc
xbuf vdd 0 col_rf col_ref vbn vbz done tie ccode0 ccode1 ccode2 ccode3 sense_p sense_n out_p out_n fujin_buffer
xadc vdd 0 out_p out_n track fujin_adc_load

.options method=trap reltol=1e-4 rshunt=1e12

.control
set num_threads=1
echo "# name temp_c value" > blocks.txt

foreach celsius {{temps}}
  option temp=$celsius

  * operating point
  alter vrf acmag=0
  alter itest acmag=0
  op
  let ic = {{unit_ic}}
  let gm = {{unit_gm}}
  let vbe = v({{base}})
  let vce = v(col_rf)
  let sense = v(sense_p)
  let out32 = v(out_p) - v(out_n)
  set out32 = "$&out32"
  echo "collector_current $celsius $&ic" >> blocks.txt
  echo "transconductance $celsius $&gm" >> blocks.txt
  echo "base_voltage $celsius $&vbe" >> blocks.txt
  echo "collector_voltage $celsius $&vce" >> blocks.txt
  echo "sense_voltage $celsius $&sense" >> blocks.txt

  * DAC ends, for the unit current and the LSB at the outputs
  alter vcode5 dc=0
  op
  let col0 = v(col_ref)
  let out0 = v(out_p) - v(out_n)
  set col0 = "$&col0"
  set out0 = "$&out0"
  alter vcode0 dc={{vdd}}
  alter vcode1 dc={{vdd}}
  alter vcode2 dc={{vdd}}
  alter vcode3 dc={{vdd}}
  alter vcode4 dc={{vdd}}
  alter vcode5 dc={{vdd}}
  op
  let col63 = v(col_ref)
  let out63 = v(out_p) - v(out_n)
  let dac_span = col63 - ($col0)
  let out_span = out63 - ($out0)
  echo "dac_collector_span $celsius $&dac_span" >> blocks.txt
  echo "dac_output_span $celsius $&out_span" >> blocks.txt
  alter vcode0 dc=0
  alter vcode1 dc=0
  alter vcode2 dc=0
  alter vcode3 dc=0
  alter vcode4 dc=0

  * constant trim, ccode 0111 against 1000
  alter vccode3 dc=0
  alter vccode2 dc={{vdd}}
  alter vccode1 dc={{vdd}}
  alter vccode0 dc={{vdd}}
  op
  let out7 = v(out_p) - v(out_n)
  let constant_step = ($out32) - out7
  echo "constant_lsb $celsius $&constant_step" >> blocks.txt
  alter vccode3 dc={{vdd}}
  alter vccode2 dc=0
  alter vccode1 dc=0
  alter vccode0 dc=0

  * base swing per volt of source, and the available power per volt squared
  alter vrf acmag=1
  ac lin 1 94g 94g
  let zth = v(oc)/i(v.xprobe.vsc)
  let gain = mag(v(oc))^2/(8*real(zth))
  let vb = mag(v({{base}}))
  echo "available_power_gain $celsius $&gain" >> blocks.txt
  echo "base_swing $celsius $&vb" >> blocks.txt

  * collector load and follower gain, test current at 1 kHz
  alter vrf acmag=0
  alter itest acmag=1
  ac lin 1 1k 1k
  let zcol = mag(v(col_rf))
  let follower = mag(v(out_p) - v(out_n))/zcol
  echo "collector_load $celsius $&zcol" >> blocks.txt
  echo "follower_gain $celsius $&follower" >> blocks.txt
end
echo "done" >> blocks.txt
.endc
.end
