* decision_noise: noise at the comparator's decisions during the search, estimated from .noise
* The settled search state: code 100000 with the half unit on, done low so the gates are open,
* the preamp on and the latch in reset. ngspice has no periodic noise analysis, so the preamp
* output noise over the full band, referred to its input by the DC gain, stands for what a
* decision sees.
.include search_state.inc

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
