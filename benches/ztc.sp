* ztc: fujin_ztc unit current over temperature, loop step response and start-up
.include ../cells/fujin_ztc.spice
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

* 20 nA pulled out of the loop's base node at 8 us. The source reaches the inner node by its
* flattened name, so the loop stays closed while it is disturbed.
iloop xdut.base 0 pulse(0 20n 8u 10n 10n 1 2)

.include klu.inc
.control
set num_threads=1
save i(vtrim)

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

* unit current at 27, -40 and 85 C, the corner's process and supply
option temp=27
op
let inom = -i(vtrim)/15
set inom = "$&inom"
option temp=-40
op
let icold = -i(vtrim)/15
set icold = "$&icold"
option temp=85
op
let ihot = -i(vtrim)/15
let inom = $inom
let icold = $icold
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
.endc
.end
