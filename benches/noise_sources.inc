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

* Gaussian steps of noise_step, so the density is flat past the collector and preamp poles (sinc^2
* of the steps is 0.88 at 100 MHz). The noise starts with the reset release at 330 ns, because no
* decision comes before it. The steps start 0.5 ns after it to keep them off the clock and control
* edges: a step on the same time point as a clock edge stopped one run with "timestep too small".
* The source stops when done rises: the offset row averages the calibrated output, and the
* noise there belongs to the output noise row.
.subckt fujin_noise_current out done density
vunit unit 0 trrandom(2 {noise_step} 330.5n 1 0)
bnoise 0 out i=v(unit)*v(density)*1e-12/sqrt(2*{noise_step})*(v(done) < 0.5*{vdd} ? 1 : 0)
.ends fujin_noise_current
