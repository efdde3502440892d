* channel: whole channel with its logic, calibration with RF muted, then 94 GHz at -17 dBm
.include channel_setup.inc

.param amp=0
venv env 0 pwl(0 0 1400n 0 1400.1n {amp})

.control
set num_threads=1

* available power at 94 GHz
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let a = sqrt(10^((-17-30)/10)/gain)
let pav = gain*a^2
set pav = "$&pav"

* Calibration needs no 0.5 ps step, so the step is left to the truncation error control,
* which takes about 1 ps while the RF is on.
alterparam amp = $&a
reset
save v(out_p) v(out_n) v(done)
tran 0.1n 1460n 0 50p
let vdiff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdiff
echo "# start_s end_s power_w" > levels.txt
echo "1350e-9 1400e-9 0" >> levels.txt
echo "1400e-9 1460e-9 $pav" >> levels.txt
meas tran t_done when v(done)=0.6 rise=1
.endc
.end
