* law: fujin_core and fujin_buffer, code held at 32, output change at five powers 2.5 dB apart from -22 to -12 dBm
.include detector_setup.inc

.include cmp_bias_load.inc

* The ADC holds through the levels: its 1 pF only slows the settling, which the channel bench covers.
vtrack track 0 0

.param a1=0 a2=0 a3=0 a4=0 a5=0

* time step, checked once against 0.25 ps with --at law_step=0.25e-12
.param law_step=0.5p
.csparam law_step={law_step}
* RF levels after the 2 ns reference, fitted by the measure before they settle. The top two
* approach with a third, slower term, which takes a longer window to fit: 20 ns for the fourth
* since the 4 um DAC units loaded the collectors, 32 ns for the fifth since the falling reference
* (24 ns moved its fit by 390 uV between 80% and the whole window at slow).
.param level=12n level4=20n level5=32n
.csparam level={level}
.csparam level4={level4}
.csparam level5={level5}
.param t1={2n+level} t2={t1+level} t3={t2+level} t4={t3+level4} t5={t4+level5}
venv env 0 pwl(0 0 2n 0 2.1n {a1} {t1} {a1} {t1+0.1n} {a2} {t2} {a2} {t2+0.1n} {a3} {t3} {a3} {t3+0.1n} {a4}
+ {t4} {a4} {t4+0.1n} {a5})

.include klu.inc
.control
set num_threads=1

* operating point from an unpowered start, as in the cal bench: Newton at -40 C can send an HBT's
* self-heating to NaN
optran 0 0 0 10n 1u 0

* available power at 94 GHz
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let a1 = sqrt(10^((-22-30)/10)/gain)
let a2 = sqrt(10^((-19.5-30)/10)/gain)
let a3 = sqrt(10^((-17-30)/10)/gain)
let a4 = sqrt(10^((-14.5-30)/10)/gain)
let a5 = sqrt(10^((-12-30)/10)/gain)
let p1 = gain*a1^2
let p2 = gain*a2^2
let p3 = gain*a3^2
let p4 = gain*a4^2
let p5 = gain*a5^2
set p1 = "$&p1"
set p2 = "$&p2"
set p3 = "$&p3"
set p4 = "$&p4"
set p5 = "$&p5"

* 2 ns reference, then the five levels
set step = "$&law_step"
let t1 = 2e-9 + level
let t2 = t1 + level
let t3 = t2 + level
let t4 = t3 + level4
let t5 = t4 + level5
let headroom = t5 - 4e-9
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
set t4 = "$&t4"
set t5 = "$&t5"
set headroom = "$&headroom"
alterparam a1 = $&a1
alterparam a2 = $&a2
alterparam a3 = $&a3
alterparam a4 = $&a4
alterparam a5 = $&a5
reset
save v(out_p) v(out_n) v(col_rf) v(sense_n) v(xcore.xdet.base_rf)
tran $step $t5 0 $step
let vdiff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdiff
echo "# start_s end_s power_w" > levels.txt
echo "0 2e-9 0" >> levels.txt
echo "2e-9 $t1 $p1" >> levels.txt
echo "$t1 $t2 $p2" >> levels.txt
echo "$t2 $t3 $p3" >> levels.txt
echo "$t3 $t4 $p4" >> levels.txt
echo "$t4 $t5 $p5" >> levels.txt

* headroom at -12 dBm
meas tran col_rf_v avg v(col_rf) from=$headroom to=$t5
meas tran sink_vds_v avg v(sense_n) from=$headroom to=$t5
let vbc = v(xcore.xdet.base_rf) - v(col_rf)
meas tran vbc_v avg vbc from=$headroom to=$t5
.endc
.end
