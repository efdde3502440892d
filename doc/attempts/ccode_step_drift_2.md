# ccode_step_drift, attempt 2: the PTAT share set by emitter area

Row: ztc_drift, one ccode step at the buffer outputs within 2% of its 27 C
value at -40 and 85 C, at every corner.

Change: the 1:3 mirror kept, xq_sense with three emitters (Nx=3) against
one for xq_diode, so the diode carries a third of the sense current and about
a tenth of the total. xr_vbe of 6 stripes of 190 um (b=5), xn_out of 16 units.
The loop capacitor and the PMOS devices were as before.

Runs: DC runs of fujin_buffer with the trial fujin_ztc, vbn from a PTAT diode
and the collectors held at their level, operating point settled for 30 us, and
the broken loop in an AC scratch deck, tt, slow and fast, by hand, worktree at
commit 7a69799.

| | tt | slow | fast |
|---|---|---|---|
| step at -40, 27, 85 C | 0.587, 0.593, 0.593 mV | 0.481, 0.489, 0.498 mV | 0.702, 0.695, 0.697 mV |
| step change at -40 and 85 C | -0.94%, -0.02% | -1.55%, +1.78% | +1.00%, +0.27% |
| unit current at 27 C, 0.5 V drain | 91.4 nA | 82.9 nA | 101.7 nA |
| phase margin of the broken loop, -40 to 85 C | 36 to 48 degrees | 39 to 51 degrees | 33 to 45 degrees |

Result: unmet. The step held, but the diode's smaller current raises the base
node's impedance, so the loop gain rose about 2.5 times and the unity-gain
frequency reached 3.4 to 6.1 MHz, where the base and col poles take most of
the phase.
