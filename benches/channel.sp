* channel: whole channel with its logic, calibration with RF muted, then 94 GHz at -17 dBm
.include channel_setup.inc

venv env 0 pwl(0 0 1800n 0 1800.1n 0)

* RF level from 1800 ns, read as the mean of its settled last fifth
.param level=80n
.csparam level={level}

* The truncation error control takes about 0.5 ps steps while the RF is on and long ones during
* the calibration. With reltol 1e-4 it took 0.2 ps steps, three times the cost.
.options method=trap reltol=1e-3

.include klu.inc
.control
set num_threads=1
let stop = 1800e-9 + level
set stop = "$&stop"

* available power at 94 GHz, from a copy of the source network in a circuit of its own:
* an analysis of this circuit before the transient would spend the logic's one co-simulation run
source $ROOT/benches/rf_probe.cir
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let a = sqrt(10^((-17-30)/10)/gain)
let pav = gain*a^2
set pav = "$&pav"
set amp = "$&a"
setcirc 2

* reference from 1750 ns, RF from 1800 ns, both inside the ADC's track window that ends at 1997 ns
alter @venv[pwl] = [ 0 0 1800n 0 1800.1n $amp ]
save v(out_p) v(out_n) v(done)
* operating point from an unpowered start, as in the cal bench
optran 0 0 0 10n 4u 0
tran 0.1n $stop 0 1n
let vdiff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdiff
echo "# start_s end_s power_w" > levels.txt
echo "1750e-9 1800e-9 0" >> levels.txt
echo "1800e-9 $stop $pav" >> levels.txt
meas tran t_done when v(done)=0.6 rise=1
.endc
.end
