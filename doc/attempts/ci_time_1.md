# ci_time, attempt 1: solver, step and truncation tolerance

Row: ci_time, the clean-clone CI run confined to two cores within 75 minutes
of wall time (about 145 CPU-minutes).

Change: three changes to the transient decks, each tried on its own run:
KLU in place of the default sparse solver, a 1 ps step in place of 0.5 ps,
and a 1 ps step with trtol 40.

Runs: the channel bench at tt to 3 ns of RF, and the resp bench at tt,
signoff sim, by hand, the drawn core.

| Change | Run | CPU | Result |
|---|---|---|---|
| KLU | channel at tt to 3 ns of RF | 115 s to 90 s | same waveform within 0.1 uV, kept |
| 1 ps step | resp at tt | 288 s, no change | the error control still takes about 0.5 ps |
| 1 ps step, trtol 40 | resp at tt | 288 s to 112 s | 1230.7 against 1263.7 V/W, 2.6% low, rejected |

Result: KLU kept in every transient deck but the comparator bench's. The
step is set by the truncation error control while the RF is on, and easing
it moves the responsivity.

Design notes, Run time, attempts on the CPU time.
