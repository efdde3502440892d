* cal: whole channel with its logic, no RF, calibration after reset release
.include channel_setup.inc

venv env 0 0

* noise densities at the collectors and the preamp outputs; fujin/calibration.py, which runs this
* deck, adds the seeded noise currents around each decision
.include noise_sources.inc

* reltol 1e-3 gave the same codes and offsets within 0.1 uV as 1e-4 over 16 samples at slow, in two
* thirds of the CPU (design notes, run time)
.options method=gear reltol=1e-3

.include klu.inc
.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(xdut.sense_p) v(xdut.sense_n) v(rst_n) v(done) i(vdd) v(xdut.pre_en) v(xdut.strobe) v(xdut.xcmp.nb) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ccode0) v(ccode1) v(ccode2) v(ccode3)
* operating point from an unpowered start
* A plain operating point at -40 C can fail: gmin stepping overdrives an HBT, its self-heating
* turns to NaN and every later step starts from there. optran skips Newton, gmin and source
* stepping, and lets the circuit settle for 2 us after the supplies step on, as at a power-up.
* With 1 us, half the slow samples of a 6 um DAC unit trial still failed the operating point that
* follows; the 4 um units' reference settles in about 0.8 us at slow.
optran 0 0 0 10n 2u 0
tran 1n 2u 0 2n

* done time
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - t_release)*1e6
echo "done_us = $&done_us"

* offset before trim, at the reset codes, on the follower side before tie rises at 550 ns
* The half unit is on until done and adds half an LSB here. We take it out again: its own
* step is the change of the same difference across the rise of done, at the final code.
let sense = v(xdut.sense_p) - v(xdut.sense_n)
meas tran raw_v avg sense from=530n to=545n
let t_before = t_done - 75e-9
let t_last = t_done - 5e-9
meas tran search_v avg sense from=$&t_before to=$&t_last
meas tran trimmed_v avg sense from=1900n to=1995n
let half_unit_mv = (search_v - trimmed_v)*1e3
echo "half_unit_mv = $&half_unit_mv"
let raw_offset_mv = abs(raw_v*1e3 - half_unit_mv)
echo "raw_offset_mv = $&raw_offset_mv"
meas tran r0 find v(code0) at=540n
meas tran r1 find v(code1) at=540n
meas tran r2 find v(code2) at=540n
meas tran r3 find v(code3) at=540n
meas tran r4 find v(code4) at=540n
meas tran r5 find v(code5) at=540n
let half = 0.5*v(vdd)[0]
let raw_code = (r0 gt half) + 2*(r1 gt half) + 4*(r2 gt half) + 8*(r3 gt half) + 16*(r4 gt half) + 32*(r5 gt half)
echo "raw_code = $&raw_code"

* offset after trim, at the ADC's track end
let vdiff = v(out_p) - v(out_n)
meas tran offset_v avg vdiff from=1980n to=1995n
let offset_mv = abs(offset_v)*1e3
echo "offset_mv = $&offset_mv"
meas tran c0 find v(code0) at=1990n
meas tran c1 find v(code1) at=1990n
meas tran c2 find v(code2) at=1990n
meas tran c3 find v(code3) at=1990n
meas tran c4 find v(code4) at=1990n
meas tran c5 find v(code5) at=1990n
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half) + 16*(c4 gt half) + 32*(c5 gt half)
echo "code = $&code"
meas tran k0 find v(ccode0) at=1990n
meas tran k1 find v(ccode1) at=1990n
meas tran k2 find v(ccode2) at=1990n
meas tran k3 find v(ccode3) at=1990n
let ccode = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half) + 8*(k3 gt half)
echo "ccode = $&ccode"

* preamp tail settled before the first strobe
* When pre_en rises, nb slews down from vdd into the tail's gate. We take the tail as settled
* once nb first comes within 0.5 mV of the level it holds before done, about 1% of the tail
* current at a gm/I near 20 per volt. Later kicks of a fraction of a millivolt (the ADC's track
* edge) are not settling. The edges are read at 80% of the supply and after the reset release,
* because the bridges drive an unknown logic level to half the supply before the reset. A tail
* that never settles gets t_tail of 1 s, so the row fails with a figure.
let high = 0.8*v(vdd)[0]
meas tran t_pre when v(xdut.pre_en)=$&high rise=1 from=$&t_release
meas tran t_strobe when v(xdut.strobe)=$&high rise=1 from=$&t_pre
let t_final = t_done - 40e-9
meas tran nb_final avg v(xdut.xcmp.nb) from=$&t_final to=$&t_done
let nb_error = abs(v(xdut.xcmp.nb) - nb_final)
let settled = (time ge t_pre) * (nb_error le 0.5e-3)
let t_tail = vecmin(time*settled + (1 - settled))
let tail_margin_ns = (t_strobe - t_tail)*1e9
echo "tail_margin_ns = $&tail_margin_ns"

* supply power after calibration; iptat comes from the bench
meas tran idd avg i(vdd) from=1700n to=1990n
let power_uw = -idd*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end
