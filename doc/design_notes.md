# Design notes

Each design failure met on the way, with its cause and fix. Figures name the
run that made them: the bench, the corner, and schematic (nothing is drawn yet).

## Detector core

**Collector too slow for the RF windows.** With the planned 0.15 pF collector
decoupling the resp bench at tt had not settled within a 12 ns level (9.7 ns to
reach 1% of the step). The collector node carries about 85 fF besides the
decoupling (the array's collector-substrate and base-collector junctions, the
follower's gate and the DAC switches), so the pole was near 2.6 ns. The
decoupling is now 38 fF (cap_cmim 5 um by 5 um), which still shorts the 94 GHz
collector current to well under a millivolt, and the RF levels last 14 ns.

**Top of the law range slows down at slow.** The law bench at slow had not
settled at -12 dBm within 14 ns (11.4 ns to 1%), with a tail near 4.5 ns. At
that level the RF half's base-collector junction is within 15 mV of forward
bias (vbc_v from the same run), and its capacitance slows the collector. The
top two levels now last 16 and 18 ns. The deviation in that run was 0.31 dB.

**Wire inductance of the array (review case R1).** An AC run of the resp
bench's network with 15 pH between the base node and the array raised the
junction swing per root watt from 4.49 to 6.37 V (1.42 times) at tt. At slow
that takes x at -12 dBm from 1.8 to about 2.6, which saturates the RF half.
The drawn core must keep the array's base feed and emitter return short, put
R_T at the array's centre, and the RF benches must carry the inductance
estimated from the drawn lengths. This is open until the core is drawn.

**Base resistor noise (review case R2).** R_B's thermal noise reaches the
collector with the stage gain of about 10 and was 44% of the noise at the
comparator's decisions (decision_noise bench, tt). R_B is now 255 ohm (rppd
2 um by 1.7 um, from 1 kohm), which sits across the 11 ohm R_T at RF and
costs 4% of the responsivity. The resp bench reads 1421 V/W at tt and
1059 V/W at fast (1471 and 1099 before), and the input impedance at tt moved
from 9.6 - j4.6 to 9.5 - j4.4 ohm, which reflects under 0.1% of the power, so
the benches' L-section was left as it is. The noise bench's output noise from
1 kHz to 1 MHz fell from 67.2 to 53.7 uV at tt (schematic). The law bench at slow reads 0.33 dB, as before.

## Buffer

**Output too slow into the ADC.** The first channel run at tt had not
settled 60 ns after the RF came on: the output crept towards its final value
with a time constant near 27 ns. Each output sees 2 pF of the ADC's 1 pF
differential, behind the follower's 1/gm (about 4 kohm at 8 uA) and two
minimum transmission gates (the pin's and the ADC's own switch, a few kohm
each at mid-rail). The followers now run 16 uA each (16 um by 2 um, sinks of
16 units), and the gates are 8 um NMOS with 16 um PMOS. That adds 19 uW at
tt, inside the 150 uW row. The next channel run at tt still settled with a
time constant near 10 ns: the comparator's 200 um preamp pair hangs on the
sense nodes beside the ADC, about 1 pF a side with the preamp off. The RF level
of the channel bench lasted 65 ns, which was enough at tt (45.6 ns to settle)
but not at slow (52.3 ns, over the 80% of the window that the measurement
allows) even after the pin gates were doubled and their PMOS wells tied to the
follower side. It now lasts 80 ns.

## Comparator

Figures from the comparator bench (benches/comparator.sp) and 16 to 64
fixed-seed mismatch samples run by hand on the schematic.

**Settling spoiled by the Miller capacitance.** The gate-drain overlap of the
200 um wide preamp pair (72 fF) merged the follower pole and the preamp output
pole into one near 8 ns, and an MSB step left 0.15 LSB at the strobe.
Cross-coupled MIM capacitors of 110 fF, 1.5 times the overlap, neutralise it
(0.003 LSB at tt). At 1.0 times the error was still 0.05 LSB, and the
result is sensitive to the capacitor value, so it must be checked again after
extraction. The first comparator bench fed the inputs from an ideal follower
with 4 kohm behind it. With the project's own fujin_buffer in its place the
error at the strobe is 0.023 LSB at tt, 0.049 LSB at slow and 0.0026 LSB at
fast (comparator bench, schematic), against the 0.01 LSB row.

**Settling through the real follower.** Printing the error at the sense nodes
beside the preamp output showed where the rest came from. The preamp pair's
input capacitance (mostly its gate-to-well capacitance in weak inversion)
loads the follower, and the large neutralisation turned part of
it into a negative capacitance that depends on the preamp gain, so the input
settled with a slow tail whose sign changed from slow (0.048 LSB) to fast
(-0.004 LSB). The input pair now drives its loads through PMOS cascodes with
their gates on vss (20 um by 0.5 um, in the pair's own well). The overlap then
sees a gain near one, and the remaining Miller capacitance (about 144 fF a
side) is balanced by 26 fF cross-coupled from the outputs. With 24 fF the
error was 0.0010, 0.0060 and -0.0087 LSB at tt, slow and fast, with 27 fF
0.0035, 0.0086 and -0.0063 LSB, and 110 fF rang. A second tail unit with
half the loads, for a faster output pole, made it worse, because the pair's
input capacitance grew with its current. The comparator bench now reads
0.0022 LSB at tt, 0.0067 LSB at slow and 0.0052 LSB at fast (schematic). The
margin is about a third of the row, so the value must be checked again after
extraction. With this comparator and R_B of 255 ohm the cal bench at tt leaves
at most 0.80 mV over its 16 samples (0.77 mV before), with done at 0.92 us
and 111.7 uW (schematic). At slow it leaves at most 0.71 mV, and every
sample found its operating point.

**Stability of the neutralised preamp.** The cross-coupled capacitors are
positive feedback around the preamp. The comparator bench now steps its input
by 1 mV at 2300 ns, with the strobe stopped and the latch in reset, and
prints the overshoot of the preamp output (comparator_stability, at most 2%).
It reads 0.85% at tt and 0.80% at slow with 26 fF. The same bench gave 1.8%
with 55 fF and 4.8% with 110 fF on the cascoded pair, while the first cell
(110 fF without cascodes) read 0.0004%, so the figure does move when the
capacitors overcompensate.

**Load on the sense nodes after done.** With pre_en low the tail is off and
cs floats. A by-hand AC run of the comparator alone, with one input driven at
the sense level of each corner and the other held, measured the capacitance
that a sense node sees at 1 to 100 MHz:

| Comparator cell | tt (0.61 V) | slow (0.45 V) | fast (0.79 V) |
|---|---|---|---|
| first cell, 110 fF neutralisation | 0.39 to 0.47 pF | 0.38 to 0.46 pF | 0.39 to 0.47 pF |
| cascoded pair, 26 fF, cs floating | 0.32 to 0.33 pF | 0.31 to 0.32 pF | 0.33 to 0.34 pF |
| same, cs pulled to vss while pre_en is low | 0.72 to 0.88 pF | 0.57 to 0.69 pF | 1.0 to 1.4 pF |
| cascoded pair with keepers on the cascode nodes (as committed) | 0.38 to 0.39 pF | 0.37 to 0.38 pF | 0.39 to 0.40 pF |

Pulling cs to vss puts the pair's gates in accumulation, so cs is left
floating, which holds them in depletion. The cascodes and the smaller
capacitors took a quarter off the load, but with the cascode nodes floating as
well, the cal bench's operating point failed at fast for sample 3 ("timestep
too small" on the array's first HBT), which the first cell and the smaller
R_B each passed alone. Two minimum NMOS keepers now hold the cascode nodes at
vss while pre_en is low, and sample 3 converges (0.40 mV after calibration),
but the pair's drains then sit at vss and most of the saving is gone. The
next cal run at fast then failed the same way for sample 16, which passes with
either the first comparator cell or R_B of 1 kohm. So the operating point at
fast is as fragile as the cold one, and it moves with any small change to the
circuit. It stays on the pending list with the cold operating point. The channel bench at tt still needs
46.4 ns to settle after the RF comes on (1457 V/W, schematic), so the
follower's settling is set mostly by the ADC's load, and the RF level stays at
80 ns.

**Offset of the first latch.** The first cut showed 1.3 mV sigma, as the
regenerative pairs and the reset switches' charge fought a strong latch tail. A
weak 1 um by 2 um tail that turns on two gate delays after the reset ends,
minimum reset switches and a 16 um by 1 um latch pair brought it to 0.30 mV.
That is still over the 0.25 mV budget (input pair about 0.18 mV, latch about
0.14 mV, loads 0.05 mV); a larger pair or more preamp gain is the next step.

**Offset of the cascoded comparator.** A by-hand deck finds each sample's
threshold by bisection, with one strobe a trial and the inputs fed through
2 kohm at the sense level of the corner. It ran on the cell before the
cascode keepers were added, which are off while pre_en is high. Over seeds 1
to 64 it reads:

| Cell | tt | slow | fast |
|---|---|---|---|
| first cell, sigma | 0.272 mV | | |
| cascoded pair, sigma | 0.272 mV | 0.254 mV | 0.321 mV |
| cascoded pair, largest | 0.72 mV | 0.71 mV | 0.79 mV |

The nominal threshold (no mismatch) is within the 4 uV step of the search,
and the first cell reads the same sigma at tt, so the cascodes add no offset.
A DC sweep of the same samples, taking the input at which the preamp outputs
cross, gives the preamp's own part: 0.211 mV at tt and 0.220 mV at fast. What
is left (latch and dynamic) is 0.151 mV at tt and 0.227 mV at fast, where the
preamp gain is lowest. Both parts would have to shrink to meet 0.25 mV at
fast. A 1.5 um long pair (300 um^2) left 0.063 LSB at the strobe at slow in
the comparator bench, six times the settling row, and more load resistance
slows the same output pole, so neither fits beside the settling row.

The budget can still close another way. Quantisation (0.53 mV) and the DAC
step error (0.26 mV) are bounded and stay as linear terms, while comparator
offset and decision noise are independent and Gaussian, so they can be summed
as root-sum-square before the 3.2 sigma is taken. With 0.321 mV of offset and
the 128 uV rms that the decision_noise row allows, that gives 0.79 mV plus
3.2 times 0.345 mV, 1.89 mV against 2 mV. With today's 340 uV rms of noise it
is 2.28 mV, so this only closes once review case R2 is fixed. It changes how
the plan's budget is summed, not any row, and it stands only after review.

**Decision-dependent offset.** With the NOR latch straight on the StrongARM
outputs, its load changed with the stored state and moved the threshold by
about 100 uV with the previous decision. Two inverters on each output fixed it.

**Leakage with the preamp off.** The input pair's drains leaked from an n-well
tied to vdd. The pair now has its own well tied to the common source, and
the supply current with pre_en low is 8.4 nA at tt.

**Noise at the decisions (review case R2).** The decision_noise bench reads
the preamp output noise from 1 kHz to 10 GHz and refers it to the input by the
DC gain. We split it by source with the per-device spectra of the same .noise
run (integrated by hand, since ngspice's integrated per-device totals for the
OSDI MOS devices do not add up to the total). Shares of the noise power:

| Source | first cell, R_B 1 kohm: tt / slow / fast | now: tt / slow / fast |
|---|---|---|
| collector shot noise of the HBT arrays | 31 / 31 / 31% | 44 / 45 / 43% |
| R_B | 44 / 47 / 41% | 16 / 18 / 14% |
| DAC units into the collectors | 7 / 7 / 8% | 12 / 12 / 12% |
| R_C | 6 / 6 / 7% | 9 / 9 / 10% |
| preamp pair and loads | 7 / 6 / 9% | 10 / 9 / 11% |
| followers and sinks | 4 / 4 / 5% | 7 / 6 / 8% |
| rms at the preamp input | 340 / 314 / 351 uV | 339 / 315 / 340 uV |

The first column is the comparator as it was, biased from an ideal 5 uA. The
second is the cascoded comparator, R_B of 255 ohm and the bias from
fujin_core's ibias_cmp sink (decision_noise bench, schematic). Against the
0.41 mV row at 3.2 sigma the noise must come down to 128 uV rms, and the
three levers do not reach it:

- R_B. Its noise is 4kT R_B at the base, times the stage gain of about 10. At
  255 ohm (rppd 2 um by 1.7 um) it loads the 11 ohm R_T by 4%, and the resp
  bench at fast reads 1059 V/W (1099 before) against 800. Below 100 ohm the
  loss passes 10%, and taking R_B away entirely would still leave about
  310 uV.
- Bandwidth. Collector shot noise alone is sqrt(2 q I_C) R_C for each half,
  36 nV per root hertz differential at the preamp input at tt. The faster
  cell integrates it to 225 uV (an equivalent bandwidth near 40 MHz). To meet
  the row by bandwidth, shot noise alone would need 13 MHz, but a single pole
  that settles 32 LSB to 0.01 LSB in the 50 ns from the DAC change to the
  strobe already needs 40 MHz, so the settling row and this one cannot both be
  met when every decision is taken 50 ns after its DAC step. The settling fix
  above raised the noise bandwidth, and the smaller R_B paid for it.
- Shot noise density. At fixed responsivity (R_C I_C) it falls only as
  1 / sqrt(I_C). Halving it takes four times the collector current, about
  120 uA more at tt, while the cal bench reads 111.7 uW against 150 uW.

So the remaining factor has to come from the search, which is a change of the
plan (below).

### Changed plan: filtered final trials

This section changes the search and the comparator's pins, and it needs its
own review before it stands. Nothing of it is in the circuits or the logic yet.

A binary search ends on a code F that rests on exactly two decisions: the
trial at F (kept, not positive) and the trial at F + 1 (cleared, positive).
Noise can flip either of them only when its residue is within the noise, so a
flipped search ends one code off. One of the two is always the last trial
(bit 0). We therefore keep the first five trials as they are and take the
last two decisions with the noise bandwidth cut:

1. When bit 0 is set, a 1.3 pF MIM is switched across the preamp outputs
   (kit NMOS switches, shorted while off) by a new comparator pin, flt.
2. The strobe skips two falling edges, so the bit-0 decision is taken 250 ns
   after its DAC change, and registered as usual.
3. The code then moves to the other neighbour of the boundary that bit 0
   tested (F + 1 if bit 0 stayed, F if it was cleared), and the same 250 ns
   decision is taken. If it disagrees with the fast decision made on that
   code earlier in the search, the result moves one code towards it.
4. flt falls with the last code change, and done rises one edge later, at
   1.42 us after reset release with a 10 MHz clock (row 1.5 us, 0.92 us now).

A by-hand run of the decision_noise deck with a 0.95 pF capacitor switched
across the preamp outputs cut the bandwidth to 3.3 MHz at tt and 4.0 MHz at
fast, and the noise to 122 uV rms (0.39 mV at 3.2 sigma) at tt and 135 uV
(0.43 mV) at fast. Scaling to 1.3 pF gives about 0.37 mV at fast. The same
1.3 pF in the comparator bench, by hand with the strobe stopped, left 5.1% of
a 1 mV input step at slow and 1.4% at fast 250 ns after the step (time
constants near 81 and 56 ns, schematic). So the plan does not close as it
stands. The filter's time constant spreads by 1.45 over the corners. Fast
needs at least 44 ns for the noise row, which puts slow near 64 ns, while slow
needs at most 54 ns to settle a one-LSB step to 0.01 LSB in 250 ns. Trials of 350 ns would push done to
1.62 us. What is left for the review is to accept a settling error of a few
hundredths of an LSB in the filtered trials as a budget line of its own, or
to find the time elsewhere in the sequence.

Two more points for the review. The decision_noise row would be read in the
filtered state, which is where the result is decided, and the settling row
would gain a figure for a one-LSB step with the filter in. The two filtered
trials mend a flip only when its residue was under one LSB, while 3.2 sigma
of the fast decisions is 1.0 to 1.1 mV, about one LSB at the sense nodes.
Beyond the by-hand runs above, nothing of this change (pin, switches, logic
states, benches) is built.

## Benches and measurement

**Cold operating point.** After the pin gates' PMOS wells moved to the
follower side, the law bench's operating point at slow (-40 C) failed with
"timestep too small" on the array's first HBT, after gmin and source
stepping. The kit's npn13G2 carries self-heating, which stalls when cold.
`rshunt=1e12` (1 pA at a volt from every node) lets it converge, and every
bench now sets it. It is still fragile: removing an unused, unconnected copy
of the probe network from the channel setup made the cal bench's operating
point fail for one mismatch sample at slow (seed 13) in a full signoff run,
so the copy is back until the operating point is made robust (nodesets from
a warm start, or a ramped supply).

**Integration method moves the rectified current.** On the core alone at tt
and -22 dBm, the average collector current rise of one unit came out between
44 and 52 nA depending on the method (trap or gear), reltol (1e-3 or 1e-4) and
step (1 ps down to 0.0625 ps). The spread did not shrink steadily with the
step. The RF benches use trap with reltol 1e-4 and a 0.5 ps step, which sits
in the middle of that spread (47 nA); the uncertainty is about 5% of the
responsivity, small against the margin to 800 V/W.

**RF ripple at the output.** The 94 GHz ripple that reaches the outputs is
comparable to the 1% settling band of the smallest level, so the measurement
code averages the output over one RF period before it judges settling and
takes the settled value.

**PTAT source.** ngspice does not know `temper` inside a .param expression,
so the bench's iptat is a B-source current, 5 uA times T / 300.15 K.

**Vectors lost on reset.** The available power computed from the AC run was
gone after `reset`, which the amplitude change needs. It is kept in a shell
variable across the reset.

**Comparator bias in the decision noise bench.** The decision_noise bench
biased the comparator from an ideal 5 uA source while fujin_core's ibias_cmp
sink drove a dummy diode. It now takes the sink, as fujin_channel does. The
sink gives about 5.5 uA at tt (preamp outputs at 0.276 V over 25 kohm, from an
operating point of the same deck), so the preamp gain there rose from 6.50 to
7.19.

**Per-device noise totals.** With a points-per-summary argument, ngspice's
integrated plot lists a total for each device, but for the OSDI MOS devices
these totals do not add up (1.31 mV at the output for one preamp device, whose
own spectrum integrates to 0.39 mV). The breakdown above integrates the
per-device spectra instead, and those add up to the total within 0.1%.

**Noise that one ADC sample sees.** The stretch row integrates the output
noise to 1 MHz, but a sample of the 1 pF ADC takes the whole band. The noise
bench also prints it to 10 GHz as sample_noise_uv, a figure with no row: 358,
337 and 347 uV rms at tt, slow and fast (schematic, R_B of 255 ohm).

**.noise needs an AC input.** The first noise run named vdd as its input
source, which has no AC value, and ngspice aborted. The RF envelope source now
carries `ac 1`.

## Logic and co-simulation

**Double clock edges.** With a band between in_low and in_high, the
adc_bridge passed x to Icarus, which counted 0 to x and x to 1 as two rising
edges (four strobes, two code bits that never moved). The bridge now has a
single threshold at half the supply.

**Path case.** ngspice lowers the case of d_cosim's sim_args, so a path with
capitals could not be opened, and ngspice ran on with every output at 0 and
only a warning about mismatched input counts. signoff links the module into
the run folder, and the direct test run does the same.

**Slow co-simulation.** A 2 us run with a 50 ps print step took 60 s; with a
1 ns print step it takes 5 s, since the bridge events still place time points
at every edge.

## Run time

A 94 GHz segment of fujin_core with fujin_buffer (the resp bench at tt, 2 ns
of reference and 20 ns at -22 dBm) took 206 s of CPU with a 0.5 ps step and
292 s with 0.25 ps, while other simulations shared the machine. That is about
4.7 ms a step at 0.5 ps, the top of the range the plan allowed for. The two
steps gave 1477.5 and 1485.5 V/W, 0.5% (0.02 dB) apart, so the benches keep
0.5 ps. The 36 HBTs alone cost about 1.2 ms a step; the PSP devices of the
bias, DAC and buffer make up the rest.

The whole channel with its logic costs about 5 ms a step, and the truncation
error control takes about 0.5 ps steps while the RF is on, so the channel
bench is the longest run. A calibration alone (the cal bench) takes under a
minute, because the step grows while no RF is on.

| Bench | Runs | RF a run | CPU a run, about |
|---|---|---|---|
| cal | 3 plain and 48 mismatch | none | 1 min |
| law | 3 | 86 ns at 0.5 ps | 11 to 14 min |
| channel | 3 | 80 ns, step from the error control | 19 min |
| resp | 3 | 14 ns at 0.5 ps | 2 min |
| tempco | 3 | twice 14 ns at 0.5 ps | 5 min |
| noise, decision_noise, comparator | 3 each | none | under 1 min |

The whole `.ci/run` of this landing (pytest and the full signoff run) took 30
minutes 22 seconds of wall time on 8 cores, 154 minutes of CPU, in a fresh
clone with an empty HOME. The channel and law runs set that time; the
planted faults, which will rerun their rows at every corner, should point at
the cal and comparator benches.
