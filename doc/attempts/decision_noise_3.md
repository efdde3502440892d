# decision_noise, attempt 3: filtered final trials, by hand

Row: decision_noise, at most 0.41 mV.

Change tried: the last two decisions of the search taken 250 ns after their
DAC step with a capacitor switched across the preamp outputs, so that only
they see a narrow noise bandwidth. Tried by hand on copies of the decks, not
built.

Runs, by hand, schematic:

- decision_noise deck with 0.95 pF across the preamp outputs: bandwidth
  3.3 MHz at tt and 4.0 MHz at fast; 122 uV rms (0.39 mV at 3.2 sigma) at tt
  and 135 uV rms (0.43 mV) at fast. Scaled to 1.3 pF, about 0.37 mV at fast.
- comparator deck with 1.3 pF and the strobe stopped: 5.1% of a 1 mV input
  step left at slow and 1.4% at fast 250 ns after the step (time constants
  near 81 and 56 ns).

Result: does not close. The filter's time constant spreads by 1.45 over the
corners: fast needs at least 44 ns for the noise row, which puts slow near
64 ns, while slow needs at most 54 ns to settle a one-LSB step to 0.01 LSB in
250 ns. Longer trials of 350 ns would move done to 1.62 us, past the 1.5 us
row.

The offset row carries the decision noise instead: the cal bench injects
seeded noise of the .noise density until done, and the offset after
calibration holds at every corner.

Design notes, section "Third attempt: filtered final trials (not adopted)".
