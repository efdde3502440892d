* noise_injection: the cal bench's injected noise against .noise of the search state
* The settled search state as in the decision_noise bench. Each injected source's density at the
* preamp output is its own density times its transfer from an AC run, times the sinc^4 of its
* noise_step ramps. The row holds the least ratio of injected to .noise density from 100 kHz to
* 100 MHz. Below that the noise hardly moves during the search and is trimmed with the offset,
* and by 100 MHz the .noise density has fallen by more than 20 dB.
.include search_state.inc
.include noise_sources.inc

* AC test currents at the injection nodes
iinj_rf 0 col_rf dc 0 ac 0
iinj_ref 0 col_ref dc 0 ac 0
iinj_pa 0 xcmp.pa dc 0 ac 0
iinj_pb 0 xcmp.pb dc 0 ac 0

.control
set num_threads=1
alter vdone dc 0

* densities at this corner
op
let col_pa = v(col_density)
let pre_pa = v(pre_density)
set col_pa = "$&col_pa"
set pre_pa = "$&pre_pa"
echo "collector_density_pa = $col_pa"
echo "preamp_density_pa = $pre_pa"

* transfers to the preamp output, one source at a time
alter @vdin[acmag] = 0
alter @iinj_rf[acmag] = 1
ac dec 20 1k 10g
let h = mag(v(xcmp.pa) - v(xcmp.pb))
let h_rf = h*h
alter @iinj_rf[acmag] = 0
alter @iinj_ref[acmag] = 1
ac dec 20 1k 10g
let h = mag(v(xcmp.pa) - v(xcmp.pb))
let h_ref = h*h
alter @iinj_ref[acmag] = 0
alter @iinj_pa[acmag] = 1
ac dec 20 1k 10g
let h = mag(v(xcmp.pa) - v(xcmp.pb))
let h_pa = h*h
alter @iinj_pa[acmag] = 0
alter @iinj_pb[acmag] = 1
ac dec 20 1k 10g
let h = mag(v(xcmp.pa) - v(xcmp.pb))
let h_pb = h*h
alter @iinj_pb[acmag] = 0
alter @vdin[acmag] = 1

* .noise of the same state
noise v(xcmp.pa,xcmp.pb) vdin dec 20 1k 10g
setplot previous
let x = pi*frequency*const.noise_step
let hold = (sin(x)/x)^4
let s_col = ($col_pa*1e-12)^2*(ac1.h_rf + ac2.h_ref)
let s_pre = ($pre_pa*1e-12)^2*(ac3.h_pa + ac4.h_pb)
let ratio = (s_col + s_pre)*hold/onoise_spectrum^2
let band = (frequency ge 1e5) and (frequency le 1e8)
let ratio_band = ratio*band + 1e6*(1 - band)
let density_ratio = vecmin(ratio_band)
echo "density_ratio = $&density_ratio"
set wr_singlescale
set wr_vecnames
wrdata spectra.txt onoise_spectrum ratio s_col s_pre
.endc
.end
