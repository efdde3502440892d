# ci_time, attempt 2: fitted RF levels and a looser cal tolerance

Row: ci_time, within 75 minutes on two cores.

Change: the resp, law, tempco and model benches read each RF level from a
fit before it has settled (12 to 16 ns in place of 24 to 28 ns), and the cal
bench runs with reltol 1e-3 in place of 1e-4.

Runs: each RF bench at tt, slow and fast with its long and short levels
(the runs of the level comparison), and the cal bench over 16 samples at slow
with both tolerances, by hand; then the clean-clone CI run of 9e77c51 on two
cores.

| | before | after |
|---|---|---|
| resp, law, tempco, core_resp, CPU-minutes over three corners | 62.2 | 34.3 |
| cal, 16 samples at slow, wall time beside other work | 1411 s | 925 s |
| whole CI on two cores (CI run of 9e77c51) | 102.8 minutes for the CI of 0a310e7 | 52.2 minutes, 101.5 CPU-minutes |

Result: met at the time, 52.2 minutes. The fits stay within 0.02 dB of the
long levels and the cal codes did not move (design notes, Benches and
measurement; Run time).
