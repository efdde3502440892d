* overdrive: fujin_core and fujin_buffer into the tracking ADC, -22 dBm, 100 ns at -6 dBm, back to -22 dBm
.include detector_setup.inc

.include cmp_bias_load.inc

vtrack track 0 {vdd}

.param a1=0 a2=0
venv env 0 pwl(0 0 2n 0 2.1n {a1} 26n {a1} 26.1n {a2} 126n {a2} 126.1n {a1})

.include klu.inc
.control
set num_threads=1

* available power at 94 GHz
ac lin 1 94g 94g
let zth = v(oc)/i(v.xprobe.vsc)
let gain = mag(v(oc))^2/(8*real(zth))
let a1 = sqrt(10^((-22-30)/10)/gain)
let a2 = sqrt(10^((-6-30)/10)/gain)
let p1 = gain*a1^2
let p2 = gain*a2^2
echo "p_low_w = $&p1"
echo "p_high_w = $&p2"

alterparam a1 = $&a1
alterparam a2 = $&a2
reset
save v(out_p) v(out_n) v(col_rf) v(sense_n) v(xcore.xdet.base_rf)
tran 0.5p 226n 0 0.5p
let vdiff = v(out_p) - v(out_n)

* levels before, during and after the overdrive
* The first 24 ns at -22 dBm do not settle into the ADC's load, so the recovery is judged
* against the level at the end.
meas tran v_ref avg vdiff from=1n to=2n
meas tran v_before avg vdiff from=20n to=26n
meas tran v_over avg vdiff from=120n to=126n
meas tran v_after avg vdiff from=216n to=226n
let before_mv = (v_before - v_ref)*1e3
let over_mv = (v_over - v_ref)*1e3
let after_mv = (v_after - v_ref)*1e3
echo "before_mv = $&before_mv"
echo "over_mv = $&over_mv"
echo "after_mv = $&after_mv"

* recovery: last time the output is more than 1% of the -22 dBm change away from its final level
let band = 0.01*abs(v_after - v_ref)
let away = (time gt 126.1e-9) * (abs(vdiff - v_after) gt band)
let t_last = vecmax(time*away)
let recovery_ns = (t_last - 126.1e-9)*1e9
echo "recovery_ns = $&recovery_ns"

* junctions during the overdrive
let vbc = v(xcore.xdet.base_rf) - v(col_rf)
meas tran vbc_max_v max vbc from=26n to=126n
meas tran col_rf_min_v min v(col_rf) from=26n to=126n
meas tran sink_vds_min_v min v(sense_n) from=26n to=126n

set wr_singlescale
set wr_vecnames
wrdata wave.txt vdiff
.endc
.end
