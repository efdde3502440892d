# Design notes

Each design failure met on the way, with its cause and fix. Figures name the
run that made them: the bench, the corner, and schematic or extracted (only
fujin_core is drawn).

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
The drawn core must keep the array's base feed and emitter return short and
put R_T next to the array. The outcome for the drawn core is under "Feed
inductance" below.

## Drawn core

The layout is written by `layout/fujin_core.py` (`make layout`), and
doc/fujin_core.png shows it. signoff reports fujin_core.area_um2 = 53915.

**Floorplan.** The HBT pair sits at the top. Its 32 units are ten rows of four
(PITCH 6.7 um): a dummy row, then REF REF RF RF RF RF REF REF, then the four
units of the bias reference (vb_hbt). Rows come in pairs that turn their base
strips towards each other onto one Metal1 plane, so both halves share one
centroid and every RF unit is one row from the middle of the array. Emitters
run on Metal2 bars to a vss strap at each end of the rows. The RF network sits
at the left end of the rows and the replica's, mirrored, at the right: R_T
lies along a 3 um Metal1 base strap that joins the two base planes of its
half, with the DC block above it and C_T below. Collectors and bases leave on
Metal3 straps down the gaps between columns. Below the array are the R_B pair
and the R_C pair, each side by side, the two C_dec beside the collector straps,
and the vb_hbt and DAC bias capacitors. The transistors are below: the
switch row centred under the array, the DAC unit array, the PMOS mirror of the
HBT reference, the local inverters and the two NMOS rows of the bias (mirror
and cascodes, interleaved). Bias and logic nets run on Metal3 trunks at the
left edge, with one Metal2 bus a net in each row.

**DAC array.** The 150 units, the half unit and the 55 units of the reference
diode fill eight rows of 19 places, ringed by gate poly on field. Each group
fills whole columns from the middle outwards on the left, and the point
reflection of every place about the array's centre carries the same group, so
each group is two compact blocks with a common centroid. The half unit takes
two places in the middle, beside the LSB. Neighbouring columns turn their
drains towards each other and share one Metal3 strap, and the straps of a
group meet on a Metal4 line under the switch row.

**DAC source nodes loaded the collectors.** The first extraction ran every
source net on a Metal2 bus the length of every DAC row, and srcf and src5
carried 622 fF each. An on switch ties its source node to the collector, so
the collector settled far too slowly (resp bench at tt, extracted: not
settled in the 14 ns level). With the column blocks, shared straps and the
Metal4 lines, srcf carries 43 fF and src5 61 fF, and the collectors themselves
32 fF (col_rf) and 37 fF (col_ref), in the extraction of the final layout.

**Collector still slower than on the schematic.** Even so, the resp bench at
tt on the extracted core had not settled within 14 ns: the output crept with
a time constant near 3.8 ns, against 10.4 ns to 1% on the schematic (core_resp
bench, tt, schematic, 1470.6 V/W). The wiring and the switch resistance
behind srcf add what C_dec was sized to leave out. The RF level of the resp
bench now lasts 24 ns and the law levels 24 to 28 ns. C_dec stays at 38 fF.
On the final layout the core_resp bench (signoff/core.toml, extracted) settles
in 15.9 ns at tt and 17.3 ns at slow.

**Dummy transistors cost run time.** Magic extracts a dummy PMOS as a device
even with every terminal on vdd, and the first extraction held 58 of them. The
DAC ring is now gate poly on field. The npn13G2 dummy row stays.

**Rules met on the way.** A 1 um ntap1 in a 4 um row broke NBL.a at the
corners of the row's n-well, so the taps are as tall as their row. The
20 um cap_cmim insets its top plate by 0.55 um, so a top plate tab that ended
at the MIM edge left a TopMetal1 notch (TM1.b). Via arrays of more than three
by three need 0.29 um spacing (V1.b1 to V4.b1), and every shape is snapped to
the 5 nm grid.

**Collector straps shorted to source nodes.** In the switch row a collector
strap passed over the Metal3 landing of a source bus, and lvs merged col_ref
with six source nets. Collector buses are now the outermost in their channel.

## Feed inductance

The base feed and emitter return were estimated from the drawn lengths as
partial self-inductances of straight bars, L = 0.2 l (ln(2l/(w+t)) + 0.5 +
0.2235 (w+t)/l) pH with l, w and t in um, and current drawn evenly along the
planes and bars. Mutual inductance is left out, so the loop is overestimated.

| Path | RF half (pH) | REF half (pH) |
|---|---|---|
| base strap, feed to planes | 1.45 | 6.5 |
| base planes along the rows | 2.48 | 2.48 |
| emitter bars to the end straps | 0.35 | 0.35 |
| vss straps to the feed level | 0.90 | 3.95 |
| base feed / emitter return | 3.93 / 1.25 | 9.0 / 4.3 |

The first floorplan (REF RF RF REF REF RF RF REF, a 1 um strap) had 6.3 pH of
base feed and 2.75 pH of emitter return. An AC run of the resp bench's network
at 94 GHz on the extracted core (tt, by hand) put the RF junction swing up by
1.19 times with those, and by 1.41 times with 15 pH in the base alone, which
matches the earlier estimate. With the RF rows in the middle and the 3 um
strap, the swing rises 1.105 times. That ratio barely depends on R_T (1.103
at 16 um wide, 1.109 at 30 um), so R_T was widened to bring the swing with
the inductance back to that of the design without it (AC, tt, extracted: 24 um
gives 1.012 times the swing without inductance at 20 um).

The law bench at slow then ran by hand on a copy of the schematic netlist
(with its estimated wire loads) and the inductances of the table in series
with the bases and emitters of each half (the REF emitter took 4.1 pH). The
baseline is `signoff sim signoff/fujin.toml law --corner slow --schematic`
with R_T 20 um wide, on the same 24 to 28 ns levels.

| Run (law, slow, schematic) | R_T width | Inductance | Deviation (dB) | vbc_v at -12 dBm (mV) | col_rf_v (V) | Responsivity (V/W) |
|---|---|---|---|---|---|---|
| baseline | 20 um | none | 0.340 | 20.7 | 0.7406 | 2085 |
| first try | 25 um | as drawn | 0.341 | 21.9 | 0.7394 | 2101 |
| as drawn | 25.5 um | as drawn | 0.334 | 18.1 | 0.7432 | 2059 |

At 25 um the deviation moved by only 0.001 dB, but the junction sat 1.1 mV
further into forward bias, so R_T is now 25.5 um wide (about 9 ohm). That
leaves the junction 2.6 mV further from forward bias than the baseline and
moves the deviation by -0.006 dB. The extracted runs of signoff carry no
inductance, so they read a junction swing about 10% lower than the drawn core
will have, and a responsivity about 20% lower. signoff/core.toml (core_resp,
extracted) reads 1125.6 V/W at tt, 1597.1 at slow and 828.8 at fast, so the
fast corner keeps only 0.15 dB over the 800 V/W row.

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
fast (comparator bench, schematic), against the 0.01 LSB row. The row stands
on the pending list; the neutralisation and the follower's load need to be
tuned together.

**Offset of the first latch.** The first cut showed 1.3 mV sigma, as the
regenerative pairs and the reset switches' charge fought a strong latch tail. A
weak 1 um by 2 um tail that turns on two gate delays after the reset ends,
minimum reset switches and a 16 um by 1 um latch pair brought it to 0.30 mV.
That is still over the 0.25 mV budget (input pair about 0.18 mV, latch about
0.14 mV, loads 0.05 mV); a larger pair or more preamp gain is the next step.

**Decision-dependent offset.** With the NOR latch straight on the StrongARM
outputs, its load changed with the stored state and moved the threshold by
about 100 uV with the previous decision. Two inverters on each output fixed it.

**Leakage with the preamp off.** The input pair's drains leaked from an n-well
tied to vdd. The pair now has its own well tied to the common source, and
the supply current with pre_en low is 8.4 nA at tt.

**Noise at the decisions (review case R2).** The decision_noise bench at fast
reads 317 uV rms at the preamp input over 1 kHz to 10 GHz (the output noise
over the DC gain), so 3.2 sigma is 1.0 mV. The offset budget leaves 0.41 mV
for it, so the case holds. It stands as a goal of the signoff configuration
and on the pending list until R_B is reduced or the last decisions are
repeated in the spare cycles.

## Benches and measurement

**Cold operating point.** After the pin gates' PMOS wells moved to the
follower side, the law bench's operating point at slow (-40 C) failed with
"timestep too small" on the array's first HBT, after gmin and source
stepping. `rshunt=1e12` (1 pA at a volt from every node) let it converge, but
the cal bench stayed fragile: without an unused copy of the probe network in
the channel setup, seed 13 of the cal bench at slow failed the same way. Its
log shows the cause. During gmin stepping ngspice reports that the
temperature limiting function received NaN: at -40 C an overdriven junction
of the kit's npn13G2 gives a self-heating power that overflows, the thermal
node turns to NaN, and every node follows. Source stepping and ngspice's own
fallback to a transient operating point then start from those NaNs. Which
sample trips over it depends on little more than the order of the equations,
which is why an unconnected network could hide it.

The cal and channel benches now find their operating point with
`optran 0 0 0 10n 4u 0`. It skips Newton, gmin and source stepping, starts
from an unpowered circuit and lets it settle for 4 us after the supplies
step on, as at a power-up, so no junction is ever overdriven. The probe copy
and rshunt are gone from both benches. All 16 samples of the cal bench pass
at every corner (cal, 16 samples, schematic, before its noise sources were
added): worst offset 0.77 mV at tt, 0.65 mV at slow and 0.71 mV at fast. The
channel bench at slow gives 2233 V/W (channel, slow, schematic). Sample 5 at slow gives the same code
(46) and offset (0.349 mV) as a plain operating point with rshunt. The
detector benches (resp, law, tempco, noise) keep rshunt, since their plain
operating point converges with it.

**DAC reference after a power-up.** We tried a power-up inside the transient
first (`tran ... uic`, supplies, PTAT current and cal_en ramped over 20 ns,
reset released at 330 ns). Sample 5 at slow then ended at code 48 instead of
46 and missed the offset row with 2.13 mV. vbp_dac drives about 20 pF of
DAC unit gates from a 5 uA diode, so it slews down from the supply and then
settles with a time constant near 130 ns. It was still 16 mV high at the first
decision (640 ns), which left the DAC units at half their current, and it
came within 1 mV of its final value only after 0.97 us and within 0.3 mV after
1.5 us. Reset must therefore be held for at least 2 us after the supply and
the PTAT current are up, which the datasheet has to state, unless fujin_bias
gets a faster start.

**Offset before trim counted the half unit.** The offset before trim is read
at code 100000 before the first strobe, while done is low and the half unit
still feeds col_rf. The printed figure therefore carried half an LSB, which
the cal bench measures at 0.46 to 0.61 mV at tt, 0.40 to 0.51 mV at slow and
0.50 to 0.66 mV at fast (16 samples each, schematic). The bench now takes
it out. It reads the same follower difference over the last 70 ns before
done rises (final code, half unit on) and from 1500 to 1595 ns (half unit
off), prints the change as half_unit_mv, and subtracts it from the reading
at code 100000. The worst offsets before trim are then 24.5 mV at tt, 20.2 mV
at slow and 27.1 mV at fast.

**Noise in the offset row.** ngspice's transient is silent, but every
decision of the search sees 0.31 to 0.35 mV rms at the preamp input
(decision_noise bench), and a binary search cannot take back a bit that noise
flipped. The cal bench therefore adds white current noise where it arises:
a source at each collector stands for everything ahead of the comparator,
and one at each preamp output for the comparator's own noise. Each source is
a seeded trrandom of Gaussian steps of 1 ns that drives a B-source current in
parallel with its node, so the signoff seed of every sample draws its own
noise. A per-device split of the .noise run shows why two groups are enough.
At 10 MHz the comparator gives only 3 to 5% of the preamp output noise, and
R_B alone gives 44 to 50% (both halves).

The densities (benches/noise_sources.inc, one pair per corner) come from
.noise of the search state at each corner, referred to each node through its
own AC transfer and rounded up:

| Corner | Collector, a half | Preamp output, a side | Least ratio to .noise |
|---|---|---|---|
| tt | 4.8 pA/rtHz | 2.9 pA/rtHz | 1.10 |
| slow | 4.2 pA/rtHz | 2.5 pA/rtHz | 1.09 |
| fast | 5.2 pA/rtHz | 3.2 pA/rtHz | 1.08 |

The noise_injection bench holds them to it. It runs .noise of the same
state as the decision_noise bench, computes what the injected sources give at
the preamp output from their densities, AC transfers and the sinc^2 of the
1 ns steps, and prints the least ratio of the two from 100 kHz to 100 MHz
(row noise_injection, at least 1). Below 100 kHz the noise barely moves
during the 0.6 us search and is trimmed with the offset. Above 100 MHz the
.noise density is more than 20 dB down. When the comparator or R_B changes,
the bench prints a new ratio at each corner. Multiplying both densities of a
corner by the square root of one over that ratio, and a little more, restores
the row.

The sources stop when done rises, so the offset after trim is the calibrated
output without noise, and the output's noise stays with the output noise row.
The steps are offset by 0.5 ns from the bench's edges. At first they fell on
the same time points as the clock edges, and sample 14 at tt stopped with
"timestep too small" at a rising edge (750 ns).

With noise, 10 of the 16 codes at tt and 9 at slow moved by one LSB (cal, 16
samples, schematic), and the worst offsets rose, still inside the 2 mV row:

| Corner | Without noise | With noise |
|---|---|---|
| tt | 0.77 mV | 1.63 mV |
| slow | 0.65 mV | 1.41 mV |
| fast | 0.71 mV | 1.77 mV |

Sample 15 is the worst at every corner, one LSB from its noise-free code. The
fast corner keeps only 0.23 mV of margin, so the decision noise (pending) now
shows in the offset row itself. A cal run costs about 1.7 times as much CPU (98 s against 58 s).

**Law bench step and level lengths.** The law bench at slow was run once
with its 0.5 ps step and once with 0.25 ps (`--at law_step=0.25e-12`, law,
slow, schematic):

| Step | Deviation | Responsivity at -22 dBm | CPU |
|---|---|---|---|
| 0.5 ps | 0.329 dB | 2067 V/W | 13.3 min |
| 0.25 ps | 0.333 dB | 2095 V/W | 17.9 min |

The deviation moves by 0.004 dB and the responsivity by 1.4%, inside the
spread noted below, so the step stays at 0.5 ps. The levels could not be
shortened. At slow each level settles (measurement code, 1% of its step plus
20 uV) after 12.0, 12.0, 12.3, 13.6 and 15.4 ns of its 16, 16, 16, 18 and 20 ns,
against the 80% of a level that the measurement allows (12.8, 12.8, 12.8,
14.4 and 16 ns). A law run still costs about 13 min of CPU.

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

**.noise needs an AC input.** The first noise run named vdd as its input
source, which has no AC value, and ngspice aborted. The RF envelope source now
carries `ac 1`.

## Range crossings

The corners put the slow process with the low supply and the cold end, and
the fast process with the high supply and the hot end. Four crossings were
run once by hand on each block's shortest bench (resp, comparator, and cal
without mismatch samples), on the schematic. The supply crossings use
`signoff sim signoff/fujin.toml resp comparator cal --samples 0` with
`--corner slow --at vdd=1.32` and `--corner fast --at vdd=1.08`. The passive
crossings use benches/crossings.toml, a configuration kept outside signoff/
so that CI does not run it, at the slow and fast corners' supply and
temperature.

| Crossing | Responsivity | Done | Wrong decisions | Hold margin | Settling error |
|---|---|---|---|---|---|
| ss, -40 C, 1.32 V | 2129 V/W | 0.920 us | 0 | 36.4 ns | 0.047 LSB |
| ff, 85 C, 1.08 V | 1066 V/W | 0.920 us | 0 | 28.1 ns | 0.0049 LSB |
| ss MOS, bcs passives and HBT, 1.08 V, -40 C | 1726 V/W | 0.921 us | 0 | 30.1 ns | 0.0055 LSB |
| ff MOS, wcs passives and HBT, 1.32 V, 85 C | 1289 V/W | 0.920 us | 0 | 31.9 ns | 0.044 LSB |

Every block works at every crossing, and the calibration ends at code 32
with no mismatch, as it should. The supply power after calibration is
96.5 uW, 119.4 uW, 76.5 uW and 147.7 uW in the same order; the power row
holds at tt only. The only row missed is the comparator's settling error at
the strobe, with the slow process at the high supply and with the fast
process against wcs passives. Both are the comparator_settling miss already
pending (0.049 LSB at slow), since the preamp pole and the neutralisation
move with the process and the load resistors.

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
bench is the longest run. A calibration alone (the cal bench) took under a
minute, because the step grows while no RF is on. Its noise sources hold the
step to 1 ns until done and raise that to about 98 s of CPU at tt.

| Bench | Runs | RF a run | CPU a run, about |
|---|---|---|---|
| cal | 3 plain and 48 mismatch | none | 1.7 min with its noise sources |
| law | 3 | 86 ns at 0.5 ps | 11 to 14 min |
| channel | 3 | 80 ns, step from the error control | 19 min |
| resp | 3 | 14 ns at 0.5 ps | 2 min |
| tempco | 3 | twice 14 ns at 0.5 ps | 5 min |
| noise, decision_noise, noise_injection, comparator | 3 each | none | under 1 min |

**Extracted core.** Magic extracts every unit of the DAC array as a
transistor of its own (177 PMOS and 42 NMOS, where the schematic has 47
MOS instances with m), and the extracted core costs about three times the
schematic's CPU a step. The resp bench at tt took 7.5 minutes of CPU on the
first extraction with a 14 ns level, against 2.4 minutes on the schematic, and
the core_resp bench about 10 minutes a corner with the 24 ns level. The law
bench at slow on the extraction ran past signoff's 30 minute limit, where the
schematic takes 18 minutes with the same levels, so law and channel now allow
90 minutes. With every bench that includes the core on its extraction, the
whole run will need several times the 154 CPU-minutes below.

The whole `.ci/run` of this landing (pytest and the full signoff run) took 30
minutes 22 seconds of wall time on 8 cores, 154 minutes of CPU, in a fresh
clone with an empty HOME. The channel and law runs set that time; the
planted faults, which will rerun their rows at every corner, should point at
the cal and comparator benches.
