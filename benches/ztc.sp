* ztc: fujin_ztc unit current and ccode step over temperature, loop step response and start-up
.include ../cells/fujin_ztc.spice
.include ../cells/fujin_buffer.spice
.options method=gear reltol=1e-4
* The HBTs' self-heating can stall the operating point at -40 C without a path to ground
.options rshunt=1e12

* supply ramp for the start-up; op takes the dc value
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* iptat into the input diode of fujin_bias, present before the supply rises
vbench vbench 0 {vdd}
biptat vbench iptat i=5u*(temper+273.15)/300.15
xn_in vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_incas iptat iptat vbn 0 sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut vdd 0 vbn vbz fujin_ztc

* the 15 trim units of fujin_buffer, drains held at 0.5 V
vtrim trim 0 0.5
xn_trim trim vbz 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fujin_buffer on the same vbn and vbz, untied, with both collectors at their level
* One ccode step is read from code 7 (vcode at 1) to code 8 (vcode at 0) at the outputs.
vcol col 0 {0.99 + 0.79*(vdd - 1.2)}
vcode code 0 1
bcode_low ccode_low 0 v=v(vdd)*v(code)
bcode_high ccode_high 0 v=v(vdd)*(1 - v(code))
xbuf vdd 0 col col vbn vbz vdd 0 ccode_low ccode_low ccode_low ccode_high sense_p sense_n out_p out_n fujin_buffer

* 20 nA pulled out of the loop's base node at 8 us. The source reaches the inner node by its
* flattened name, so the loop stays closed while it is disturbed.
iloop xdut.base 0 pulse(0 20n 8u 10n 10n 1 2)

.include klu.inc
.control
set num_threads=1
save i(vtrim) v(out_p) v(out_n)

* start-up and step response at the corner temperature
tran 5n 12u
let iu = -i(vtrim)/15
linearize iu
let dt = 5n
let n = length(iu)
let i0 = mean(iu[floor(7.5u/dt), floor(8u/dt)])
let i1 = iu[n-1]
let peak = vecmax(iu[floor(8u/dt), n-1])
if i1 lt i0
  let peak = vecmin(iu[floor(8u/dt), n-1])
end
let overshoot = 100*(peak - i1)/(i1 - i0)
let step = (i1 - i0)*1e9
echo "step_na = $&step"
echo "step_overshoot_pct = $&overshoot"

* last time before the step outside 1% of the settled value; a start-up that stays near zero
* current gets the whole 8 us
let k = floor(8u/dt)
let out = abs(iu[0, k] - i0) gt 0.01*i0
let tlast = vecmax(out*time[0, k])
if i0 lt 20n
  let tlast = 8u
end
let startup = tlast*1e9
let settled = i0*1e9
echo "startup_ns = $&startup"
echo "startup_current_na = $&settled"

* unit current and ccode step at 27, -40 and 85 C, the corner's process and supply
option temp=27
op
let inom = -i(vtrim)/15
set inom = "$&inom"
let out7 = v(out_p) - v(out_n)
set out7 = "$&out7"
alter vcode dc=0
op
let snom = v(out_p) - v(out_n) - $out7
set snom = "$&snom"
alter vcode dc=1

option temp=-40
op
let icold = -i(vtrim)/15
set icold = "$&icold"
let out7 = v(out_p) - v(out_n)
set out7 = "$&out7"
alter vcode dc=0
op
let scold = v(out_p) - v(out_n) - $out7
set scold = "$&scold"
alter vcode dc=1

option temp=85
op
let ihot = -i(vtrim)/15
set ihot = "$&ihot"
let out7 = v(out_p) - v(out_n)
set out7 = "$&out7"
alter vcode dc=0
op
let shot = v(out_p) - v(out_n) - $out7

let inom = $inom
let icold = $icold
let ihot = $ihot
let dcold = 100*(icold/inom - 1)
let dhot = 100*(ihot/inom - 1)
let drift = abs(dcold)
if abs(dhot) gt drift
  let drift = abs(dhot)
end
let inom_na = inom*1e9
echo "unit_current_na = $&inom_na"
echo "drift_cold_pct = $&dcold"
echo "drift_hot_pct = $&dhot"
echo "drift_pct = $&drift"

let snom = $snom
let scold = $scold
let sdcold = 100*(scold/snom - 1)
let sdhot = 100*(shot/snom - 1)
let sdrift = abs(sdcold)
if abs(sdhot) gt sdrift
  let sdrift = abs(sdhot)
end
let snom_mv = snom*1e3
let scold_mv = scold*1e3
let shot_mv = shot*1e3
echo "step_cold_mv = $&scold_mv"
echo "step_nom_mv = $&snom_mv"
echo "step_hot_mv = $&shot_mv"
echo "step_drift_cold_pct = $&sdcold"
echo "step_drift_hot_pct = $&sdhot"
echo "step_drift_pct = $&sdrift"
.endc
.end
