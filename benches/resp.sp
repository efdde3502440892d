* resp: fujin_core and fujin_buffer, code held at 32, output change from 0 to -22 dBm at 94 GHz
.include detector_setup.inc

.include cmp_bias_load.inc

* The ADC holds through the levels: its 1 pF only slows the settling, which the channel bench covers.
vtrack track 0 0

* RF level after the 2 ns reference, fitted by the measure before it has settled
.param level=12n
.csparam level={level}
.param amp=0
venv env 0 pwl(0 0 2n 0 2.1n {amp})
iac 0 rf_in dc 0 ac 1

.include klu.inc
.control
set num_threads=1

* operating point from an unpowered start, as in the cal bench: Newton at -40 C can send an HBT's
* self-heating to NaN
optran 0 0 0 10n 1u 0

* input impedance of the core, real part over 1 to 200 GHz
ac dec 10 1g 200g
let zth = v(oc)/i(v.xprobe.vsc)
let zcore = 1/(1/v(rf_in) - 1/zth)
let zremin = vecmin(real(zcore))
echo "zin_re_min_ohm = $&zremin"

* available power and the core's input impedance at 94 GHz
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let zcore = 1/(1/v(rf_in) - 1/zth)
let zre = real(zcore)
let zim = imag(zcore)
echo "zin_re_ohm = $&zre"
echo "zin_im_ohm = $&zim"
let a = sqrt(10^((-22-30)/10)/gain)
let pav = gain*a^2
set pav = "$&pav"

* 2 ns reference, then -22 dBm
let stop = 2e-9 + level
set stop = "$&stop"
alterparam amp = $&a
reset
save v(out_p) v(out_n)
tran 0.5p $stop 0 0.5p
let vdiff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdiff
echo "# start_s end_s power_w" > levels.txt
echo "0 2e-9 0" >> levels.txt
echo "2e-9 $stop $pav" >> levels.txt
.endc
.end
