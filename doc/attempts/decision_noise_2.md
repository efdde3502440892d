# decision_noise, attempt 2: R_B of 255 ohm and the cascoded preamp

Row: decision_noise, at most 0.41 mV.

Change: R_B from 1 kohm to 255 ohm (rppd, drawn 1 um by 0.72 um), the
comparator's preamp cascoded, and the comparator biased from fujin_core's
ibias_cmp sink (commits 072c0ac, 0fa452d and 85e256a).

Runs: decision_noise bench, schematic, tt, slow and fast; then the same bench
on the extracted core in the CI run of commit 51eacec.

| | tt | slow | fast |
|---|---|---|---|
| rms at the preamp input, schematic | 339 uV | 315 uV | 340 uV |
| 3.2 sigma, schematic | 1.08 mV | 1.01 mV | 1.09 mV |
| 3.2 sigma, extracted core | 1.03 mV | 0.95 mV | 1.04 mV |
| share of R_B | 16% | 18% | 14% |
| share of collector shot noise | 44% | 45% | 43% |

Result: unmet. R_B's share fell, but the faster preamp that the settling row
needs widened the noise bandwidth to about 40 MHz, and collector shot noise
alone integrates to about 225 uV rms there. Meeting the row by bandwidth
needs about 13 MHz, which a decision 50 ns after its DAC step cannot settle
to 0.01 LSB.

Design notes, sections "Base resistor noise (review case R2)" and "Noise at
the decisions (review case R2)".
