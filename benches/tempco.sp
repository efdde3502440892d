* tempco: responsivity at -40 C and 85 C at the corner's process and supply, -22 dBm
.include detector_setup.inc

.include cmp_bias_load.inc

vtrack track 0 0
* RF level after the 2 ns reference, as in the resp bench
.param level=12n
.csparam level={level}
.param amp=0
venv env 0 pwl(0 0 2n 0 2.1n {amp})

.include klu.inc
.control
set num_threads=1

* operating point from an unpowered start, as in the cal bench: Newton at -40 C can send an HBT's
* self-heating to NaN
optran 0 0 0 10n 1u 0
set wr_singlescale
set wr_vecnames
shell mkdir -p cold hot

* available power at 94 GHz; the source network is temperature independent
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let a = sqrt(10^((-22-30)/10)/gain)
let pav = gain*a^2
set pav = "$&pav"
let stop = 2e-9 + level
set stop = "$&stop"
alterparam amp = $&a
reset
save v(out_p) v(out_n)

option temp=-40
tran 0.5p $stop 0 0.5p
let vdiff = v(out_p) - v(out_n)
wrdata cold/wave.txt vdiff
echo "# start_s end_s power_w" > cold/levels.txt
echo "0 2e-9 0" >> cold/levels.txt
echo "2e-9 $stop $pav" >> cold/levels.txt

option temp=85
tran 0.5p $stop 0 0.5p
let vdiff = v(out_p) - v(out_n)
wrdata hot/wave.txt vdiff
echo "# start_s end_s power_w" > hot/levels.txt
echo "0 2e-9 0" >> hot/levels.txt
echo "2e-9 $stop $pav" >> hot/levels.txt
.endc
.end
