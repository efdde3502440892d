* model noise: noise at the comparator's input during the search, from .noise
* The settled search state as in the decision_noise bench: code 100000 with the half unit on, done
* low, the preamp on and the latch in reset. No klu.inc here: KLU breaks .noise.
.include {{header}}
.include {{netlist}}
{{reference}}
.include {{benches}}/detector_setup.inc

vtrack track 0 0
venv env 0 0
vpre pre_en 0 {vdd}
vstrobe strobe 0 0
vdin sense_p cmp_p dc 0 ac 1
xcmp vdd 0 cmp_p sense_n ibias_cmp pre_en strobe cmp fujin_comparator
xload cmp_l cmp vdd 0 sg13g2_inv_1

.control
set num_threads=1
option temp={{temp}}
echo "# name value" > noise.txt
alter vdone dc 0
ac lin 1 1k 1k
let gain = mag(v(xcmp.pa) - v(xcmp.pb))
set gain = "$&gain"
noise v(xcmp.pa,xcmp.pb) vdin dec 20 1k 10g
setplot noise2
let input_rms = onoise_total/$gain
echo "preamp_gain $gain" >> noise.txt
echo "input_noise_rms $&input_rms" >> noise.txt
echo "done" >> noise.txt
.endc
.end
