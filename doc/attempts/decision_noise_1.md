# decision_noise, attempt 1: the first comparator with R_B of 1 kohm

Row: decision_noise, noise at the comparator's input during the search,
3.2 sigma, at most 0.41 mV.

State: fujin_detector with R_B of 1 kohm and the first comparator cell (no
cascode), biased from an ideal 5 uA, as before commits 072c0ac and 0fa452d.

Run: decision_noise bench, schematic, tt, slow and fast, with the noise split
by source from the per-device spectra of the same .noise run, integrated by
hand.

| | tt | slow | fast |
|---|---|---|---|
| rms at the preamp input | 340 uV | 314 uV | 351 uV |
| 3.2 sigma | 1.09 mV | 1.00 mV | 1.12 mV |
| share of R_B | 44% | 47% | 41% |
| share of collector shot noise | 31% | 31% | 31% |

Result: unmet by a factor of 2.5 to 2.7. R_B was the largest source, so the
next attempt lowered it.

Design notes, section "Noise at the decisions (review case R2)".
