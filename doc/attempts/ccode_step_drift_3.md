# ccode_step_drift, attempt 3: degenerated loop PMOS and a 4.1 pF loop capacitor

Row: ztc_drift, one ccode step at the buffer outputs within 2% of its 27 C
value at -40 and 85 C, at every corner.

Change: attempt 2's emitter ratio, with xr_vbe cut to 6 stripes of 160 um
(490 kohm) to steepen the fall of the unit current, and xn_out of 18 units to
bring the unit back near 92 nA. xp_ctl and xp_out each have a 76 kohm rppd
source resistor, which halves their g_m, and are 8 um wide, and xc_loop is
52 um square (4.1 pF). With 4 um devices and 125 kohm resistors, xp_ctl kept
only 0.18 V of V_SD against a saturation voltage of 0.16 V at slow and -40 C,
so the resistors were made smaller and the devices wider (commit 07d575f).

Runs: ztc bench through signoff sim, schematic, tt, slow and fast, by hand,
the broken loop in an AC scratch deck, and the cell supply current in a DC
scratch deck, by hand, worktree at commit 07d575f.

| | tt | slow | fast |
|---|---|---|---|
| step at -40, 27, 85 C | 0.6027, 0.6073, 0.6049 mV | 0.4933, 0.5000, 0.5071 mV | 0.7219, 0.7134, 0.7120 mV |
| step change at -40 and 85 C | -0.75%, -0.38% | -1.34%, +1.41% | +1.19%, -0.20% |
| unit current at 27 C, 0.5 V drain | 93.9 nA | 85.0 nA | 104.7 nA |
| unit current change at -40 and 85 C | +10.5%, -9.5% | +9.7%, -9.0% | +11.4%, -8.1% |
| phase margin of the broken loop, -40 to 85 C | 69 to 72 degrees | 71 to 74 degrees | 66 to 69 degrees |
| unity-gain frequency | 1.4 to 1.7 MHz | 1.2 to 1.5 MHz | 1.7 to 2.1 MHz |
| overshoot after the 20 nA step | 0.02% | 0.01% | 0.03% |
| start-up after a 100 ns supply ramp | 2150 ns | 3625 ns | 1385 ns |
| cell supply current, -40 to 85 C | 4.17 to 4.27 uA | 3.90 to 3.92 uA | 4.47 to 4.67 uA |
| V_SD of xp_ctl against its saturation voltage, -40 C | | 0.25 V against 0.13 V | |

Result: met. The step holds within 1.41% at every corner and temperature. The
larger capacitor slows the start-up at slow from 1925 ns to 3625 ns, inside
the row's 5000 ns. The cell draws 0.4 to 0.8 uA more than before (3.1 to
4.1 uA over the corners and temperatures).

As built, xc_loop goes from ctl to vss instead of vdd, so the loop starts
with ctl low: start-up 460, 480 and 435 ns at tt, slow and fast, with the
step, overshoot and phase margin unchanged (ztc bench and the AC scratch deck,
by hand, the commit after 07d575f).
