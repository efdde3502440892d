* Seeded noise for the cal bench, with the densities that size it

* ngspice's transient is silent, so the cal bench adds white current noise where it arises: at
* each collector (everything ahead of the comparator) and at each preamp output (the comparator's
* own). The densities are one-sided, in pA/rtHz, from .noise of the search state at each corner.
* The noise_injection bench holds them to that .noise run; resize a corner by editing its two values.
.param noise_step=2n
.csparam noise_step={noise_step}
.param col_tt=5.1 col_slow=4.35 col_fast=5.7
.param pre_tt=3.1 pre_slow=2.65 pre_fast=3.5

* this corner's densities, picked by temperature, as nodes in pA/rtHz
bcol_density col_density 0 v=temper < -10 ? {col_slow} : (temper > 50 ? {col_fast} : {col_tt})
bpre_density pre_density 0 v=temper < -10 ? {pre_slow} : (temper > 50 ? {pre_fast} : {pre_tt})

* The cal bench (fujin/calibration.py) injects these densities as straight lines through Gaussian
* values every noise_step, so the density is flat past the collector and preamp poles (sinc^4 of
* the ramps is 0.77 at 100 MHz). The values lie 0.5 ns off the clock grid: a step on the same time
* point as a clock edge stopped one run with "timestep too small". The current stops when done rises, because the offset row averages
* the calibrated output and the noise there belongs to the output noise row.
