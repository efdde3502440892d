# comparator_offset, attempt 1: the first latch, then its weak tail

Row: comparator offset, at most the 0.25 mV sigma of the offset budget
(design notes, Comparator).

Change: the first StrongARM latch on a preamp showed 1.3 mV sigma, because
its regenerative pairs and the reset switches' charge fought a strong tail. A
weak 1 um by 2 um tail that turns on two gate delays after the reset ends,
minimum reset switches and a 16 um by 1 um latch pair followed.

Runs: comparator offset by bisection, seeds 1 to 64, by hand, schematic.

| | tt | slow | fast |
|---|---|---|---|
| sigma, first latch | 1.3 mV | | |
| sigma, weak tail | 0.30 mV | 0.31 mV | 0.34 mV |

Result: unmet. The input pair gave about 0.18 mV, the latch 0.14 mV and the
loads 0.05 mV.

Design notes, section Comparator, offset of the first latch.
