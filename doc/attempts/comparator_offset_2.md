# comparator_offset, attempt 2: the cascoded preamp pair

Row: comparator offset, at most 0.25 mV sigma.

Change: PMOS cascodes (20 um by 0.5 um, gates on vss) between the preamp pair
and its loads, with 26 fF of cross-coupled neutralisation, for the settling
row.

Runs: comparator offset by bisection, one strobe a trial, inputs through
2 kohm at the sense level of the corner, seeds 1 to 64, by hand, schematic;
a DC sweep of the same samples for the preamp's own part.

| | tt | slow | fast |
|---|---|---|---|
| sigma | 0.272 mV | 0.254 mV | 0.321 mV |
| largest | 0.72 mV | 0.71 mV | 0.79 mV |
| preamp's own part | 0.211 mV | | 0.220 mV |

Result: unmet. The cascodes add no offset (the first cell reads the same
0.272 mV at tt). The latch and dynamic part, 0.151 mV at tt and 0.227 mV at
fast, grows where the preamp gain is lowest.

Design notes, section Comparator, offset of the cascoded comparator.
