* decision_noise: noise at the comparator's decisions during the search, estimated from .noise
* The settled search state: code 100000 with the half unit on, done low so the gates are open,
* the preamp on and the latch in reset. ngspice has no periodic noise analysis, so the preamp
* output noise over the full band, referred to its input by the DC gain, stands for what a
* decision sees.
.include detector_setup.inc
.include ../cells/fujin_comparator.spice

vtrack track 0 0
venv env 0 0
vpre pre_en 0 {vdd}
vstrobe strobe 0 0
vdin sense_p cmp_p dc 0 ac 1
* the comparator biased from fujin_core's ibias_cmp sink, as in fujin_channel
xcmp vdd 0 cmp_p sense_n ibias_cmp pre_en strobe cmp fujin_comparator
xload cmp_l cmp vdd 0 sg13g2_inv_1

.control
set num_threads=1
alter vdone dc 0
ac lin 1 1k 1k
let gain = mag(v(xcmp.pa) - v(xcmp.pb))
set gain = "$&gain"
noise v(xcmp.pa,xcmp.pb) vdin dec 20 1k 10g
setplot noise2
let input_uv = onoise_total/$gain*1e6
let three_sigma_mv = 3.2*input_uv*1e-3
echo "preamp_gain = $gain"
echo "input_uv = $&input_uv"
echo "three_sigma_mv = $&three_sigma_mv"
.endc
.end
