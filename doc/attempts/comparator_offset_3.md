# comparator_offset, attempt 3: a longer input pair (not adopted)

Row: comparator offset, at most 0.25 mV sigma.

Change: the preamp pair 1.5 um long (300 um^2) for a smaller threshold error.

Runs: comparator bench, slow, schematic, by hand.

| | slow |
|---|---|
| settling error at the strobe | 0.063 LSB, against the 0.01 LSB of comparator_settling |

Result: not adopted. The larger pair's input capacitance slows the follower
into the preamp six times past the settling row, and more load resistance for
gain slows the same output pole. Neither fits beside the settling row, so the
offset stays at attempt 2's figures. It reaches the outputs as the same
voltage at every temperature, and the offset row after calibration holds with
it (cal bench).

Design notes, section Comparator.
