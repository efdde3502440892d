* comparator: fujin_comparator behind fujin_buffer; decisions, hold window, settling, gain, off current
.include ../cells/fujin_comparator.spice
.include ../cells/fujin_buffer.spice
.options method=gear reltol=1e-4

* Collector level that the followers see: 0.90 V at slow (1.08 V), 0.99 V at tt, 1.09 V at
* fast (1.32 V); a straight line in vdd hits all three corners.
.param vcol={0.99 + 0.79*(vdd - 1.2)}
* the clock: rising edges at k*100 ns; strobe high from each falling edge (k*100+50 ns)
* to the next rising edge; the strobe stops after tstop, pre_en falls at toff
.param tper=100n tstop=2220n toff=2450n

vsup vdd 0 {vdd}
* the kit gate that cmp drives, on its own supply so vsup measures the comparator alone
vsupl vddl 0 {vdd}
xcmp vdd 0 in_p in_n ibias pre_en strobe cmp fujin_comparator
xload cmpbuf cmp vddl 0 sg13g2_buf_1

* bias sink: PTAT 5 uA at 27 C out of ibias, with about 50 mV of compliance like a
* real NMOS sink (the pin is left open while pre_en is low)
bib ibias 0 i = {5u/300.15}*(temper+273.15)*(1-exp(-max(v(ibias),0)/0.02))

* differential input d (volts): 0 at t = 0 (the gain sweep is about that point), then one value
* per clock cycle, changing at the rising edges
*   cycle  0..9 : +30m -0.3m +0.3m -1m +1m -30m +0.3m -0.3m +30m -0.3m  (decisions)
*   cycle 10..15: +36.3m +36.3m then +0.3m (a 36 mV step at 1200 ns), held to 1600 ns
*   cycle 16..21: -36.3m -36.3m then -0.3m (a 36 mV step at 1800 ns), held to 2200 ns
*   then -0.3m with the strobe stopped, and a 1 mV step from vtest at 2300 ns
vdif dsrc 0 pwl(0 0 1n 30m 100n 30m 100.1n -0.3m 200n -0.3m 200.1n 0.3m 300n 0.3m 300.1n -1m
+ 400n -1m 400.1n 1m 500n 1m 500.1n -30m 600n -30m 600.1n 0.3m 700n 0.3m 700.1n -0.3m
+ 800n -0.3m 800.1n 30m 900n 30m 900.1n -0.3m 1000n -0.3m 1000.1n 36.3m 1200n 36.3m
+ 1200.1n 0.3m 1600n 0.3m 1600.1n -36.3m 1800n -36.3m 1800.1n -0.3m 2800n -0.3m)
* a DC source in series, swept only by the gain measurement
vtest dsum dsrc dc 0 pwl(0 0 2300n 0 2300.1n 1m)
* each side: the collector pole (12.5 kohm, 0.3 pF), then the project's own follower buffer
* with its gates open, as during the search. The input is scaled by the follower's gain of
* about 0.8, so the comparator sees close to the values listed above.
bcp colp 0 v = {vcol} + v(dsum)/1.6
bcn coln 0 v = {vcol} - v(dsum)/1.6
rcp colp colpf 12.5k
rcn coln colnf 12.5k
ccp colpf 0 0.3p
ccn colnf 0 0.3p
* the buffer on a supply of its own, so vsup still measures the comparator alone
vsupf vddf 0 {vdd}
vdone done 0 0
bbn vddf vbn i=5u*(temper+273.15)/300.15
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The constant trim's units are off (vbz on vss), so the buffer adds no offset of its own to the
* small inputs listed above. No ccode balances its 15 units and half unit exactly.
vtie tie 0 0
vccode3 ccode3 0 {vdd}
vccode2 ccode2 0 0
vccode1 ccode1 0 0
vccode0 ccode0 0 0
vvbz vbz 0 0
xbuf vddf 0 colnf colpf vbn vbz done tie ccode0 ccode1 ccode2 ccode3 in_p in_n out_p out_n fujin_buffer
* clock (reference only) and strobe = not clk, 100 ps edges, through 200 ohm
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vstr strp 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
bstr strg 0 v = v(strp)*(time < {tstop})
rstr strg strobe 200
ven pre_en 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)

* No KLU here: with it and the buffer's gate-tie switches, the steps fell to about 5 ps once
* pre_en fell (tt, by hand), and the bench took minutes instead of 42 s.
.control
set num_threads=1
save v(cmp) v(xcmp.pa) v(xcmp.pb) i(vsup) v(vdd)
* ---- DC differential gain of the preamp (strobe low, pre_en high at t = 0)
dc vtest -1m 1m 1m
let gain = ((v(xcmp.pb)[2] - v(xcmp.pa)[2]) - (v(xcmp.pb)[0] - v(xcmp.pa)[0]))/2m
echo "preamp_gain = $&gain"
set gainv = $&gain
* ---- transient
tran 0.1n 2800n
linearize v(cmp) v(xcmp.pa) v(xcmp.pb) i(vsup) v(vdd)
let dt = 0.1n
let vhalf = v(vdd)[0]/2
let tp = 100n
* expected cmp for cycles 0..21 (input of cycle k is decided at k*100+50 ns, sampled at (k+1)*100 ns)
compose want values 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 0 0 0 0 0 0
let ncyc = length(want)
let wrong = 0
let k = 0
while k < ncyc
  let idx = floor((k+1)*tp/dt + 0.5)
  let got = v(cmp)[idx] gt vhalf
  let wantk = want[k]
  let bad = abs(got - wantk)
  let wrong = wrong + bad
  echo "decision_$&k = $&got"
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
* ---- hold window: distance from each rising clock edge (100 .. 2700 ns, the last five
* with the strobe stopped and pre_en falling) to the nearest crossing of vdd/2 by cmp
let n = length(v(cmp))
let b = v(cmp) gt vhalf
let tr = abs(b[1,n-1] - b[0,n-2])
let ttr = time[1,n-1]
let hold = 1
let k = 1
while k <= 27
  let dist = tr*abs(ttr - k*tp) + (1 - tr)*1
  let m = vecmin(dist)
  if m lt hold
    let hold = m
  end
  let k = k + 1
end
let hold_ns = hold*1e9
echo "hold_margin_ns = $&hold_ns"
* ---- settling: preamp differential output at the strobe 50 ns after a 36 mV step (to
* +-0.3 mV, so the decision right after a large step), against the same strobe instant
* 350 ns after the step; the larger of the two signs, input referred (/ preamp_gain),
* in LSB of 1.14 mV
let vp = v(xcmp.pb) - v(xcmp.pa)
let i1 = floor(1250n/dt + 0.5)
let i2 = floor(1550n/dt + 0.5)
let i3 = floor(1850n/dt + 0.5)
let i4 = floor(2150n/dt + 0.5)
let e1 = abs(vp[i1] - vp[i2])
let e2 = abs(vp[i3] - vp[i4])
let err = e1
if e2 gt e1
  let err = e2
end
let settle = err/$gainv/1.14m
echo "settle_error_lsb = $&settle"
* ---- damping of the preamp with its cross-coupled capacitors: overshoot after the 1 mV step
* at 2300 ns, latch held in reset, in percent of the step
let s0 = vp[floor(2299n/dt + 0.5)]
let sfin = mean(vp[floor(2420n/dt + 0.5), floor(2440n/dt + 0.5)])
let speak = vecmax(vp[floor(2300n/dt + 0.5), floor(2440n/dt + 0.5)])
let overshoot = 100*(speak - sfin)/(sfin - s0)
echo "step_overshoot_pct = $&overshoot"
* ---- supply current with pre_en low and the strobe stopped
let j1 = floor(2600n/dt + 0.5)
let j2 = floor(2800n/dt - 0.5)
let ioff = -mean(i(vsup)[j1,j2])*1e9
echo "off_current_na = $&ioff"
.endc
.end
