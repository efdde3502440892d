# ci_time, attempt 3: the cost of the temperature move

Row: ci_time, within 75 minutes on two cores.

The constant trim and the temperature move added two searches of the whole
channel to a cal sample at tt and one at slow and fast, and about a fifth
more devices to every deck with the buffer. The two-core CI run of 851bf72
had not finished after 101 minutes. Three changes were tried by hand:

| Change | Run | CPU | Result |
|---|---|---|---|
| reltol 1e-3 in the RF benches (they use 1e-4) | resp at tt, ngspice on signoff's deck, by hand, commit 7a69799 | 140 s to 92 s | 1329.0 against 1271.9 V/W, 4.5% high, rejected |
| the searches of the move with steps of up to 10 ns in place of 2 ns | one search at tt and -40 C, then the 64-sample cal run | 4816 to 4513 time points, about 6% | same codes, but slow sample 8's search at 85 C printed a time reversal from the logic's co-simulation, which fails the run; back to 2 ns, which runs it cleanly to the same codes |
| the clock held low until 250 ns, before the reset release at 330 ns | the same search | 4513 to 4361 time points, about 3% | same codes, not adopted for so little |

Holding the clock until 350 ns left the logic's synchronous reset without an
edge, and done never rose. Even the 250 ns start gives rst_n one rising edge
where fujin_sar needs three (design notes, reset length), so neither belongs
in a bench.

The machine itself reads slower than at the CI run of 9e77c51: that
commit's own resp bench at tt took 115 s of CPU with nothing else running
(signoff sim, by hand, in a worktree of 9e77c51), against about 66 s a corner
in its CI run. The resp bench of 7a69799 at tt took 146 s in the same
conditions, so about 27% comes from the new devices and the rest from the
machine.

Result: unmet. The cal bench with the move, the channel's 80 ns level and the
law bench's five levels stay the largest parts (design notes, Run time).
