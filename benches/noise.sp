* noise: calibrated channel with no RF, differential output noise from 1 kHz to 1 MHz
* ngspice devices are silent in transient, so this is an estimate from .noise of the settled state:
* code 100000, done high, the ADC tracking, the comparator's preamp off.
.include detector_setup.inc

.include cmp_bias_load.inc

vtrack track 0 {vdd}
venv env 0 dc 0 ac 1

.control
set num_threads=1
noise v(out_p,out_n) venv dec 20 1k 1meg
setplot noise2
let output_uv = onoise_total*1e6
echo "output_uv = $&output_uv"

* the whole band to 10 GHz, which one ADC sample sees (information, no row)
noise v(out_p,out_n) venv dec 20 1k 10g
setplot noise4
let sample_noise_uv = onoise_total*1e6
echo "sample_noise_uv = $&sample_noise_uv"
.endc
.end
