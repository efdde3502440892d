# dac_step, attempt 3: 4 um by 4 um units (as built)

Row: dac_step, at most 0.26 mV.

Change: 4 um by 4 um PMOS units, W/L of 1 for the headroom at -40 C, with
switches scaled to their bit so that every unit sees the same drain voltage.

Runs: DC runs of fujin_dac with its diode, 200 seeds a corner, by hand.

| | tt | slow | fast |
|---|---|---|---|
| unit sigma | 1.40% | 1.79% | 1.19% |
| MSB step error, 3.2 sigma | 0.356 LSB | 0.454 LSB | 0.302 LSB |
| the same at the outputs | 0.35 mV | 0.37 mV | 0.32 mV |
| col_ref at code 32 (AC, extracted, tt) | 0.47 pF | | |

Result: unmet, about the first unit's figure. The units lie between the
match of attempt 2 and the collector load that the settling rows allow. The
offset row after calibration holds with this step error (cal bench), and the
model keeps every one of 20000 draws a corner within 2 mV at the calibration
temperature (model records).

Design notes, section Trim DAC.
