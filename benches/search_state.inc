* The settled search state: code 100000 with the half unit on, done low so the gates are open,
* the preamp on and the latch in reset, with a small-signal input at the comparator's in_p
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
