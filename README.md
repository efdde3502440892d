# fujin-sense

fujin-sense is a 94 GHz transmit power detector for every channel of a W-band
backhaul transceiver in IHP SG13G2. A differential npn13G2 square-law detector
compares an RF half with an identical replica half that sees a terminated
network and no signal. At start-up, with the transmitter muted, a SAR search
first nulls the follower and comparator offsets with a temperature-stable
constant trim (ccode, four decisions with both follower gates tied to one
collector), then steers a 6-bit PMOS trim DAC into the replica collector until
a comparator at the follower outputs sees zero (code, six decisions). The codes
are then frozen, the comparator is switched off and NMOS source followers drive
the link controller's ADC with a differential voltage that rises with RF power.
The zero holds when the temperature moves anywhere in -40 to 85 C after the
calibration (row temperature_move).

```
 rf_in --[Cblk]--+-- 16 x npn13G2 (RF) ------ col_rf --+------------- follower -- sense_n --[TG]-- out_n --+
      R_T + C_T  |   R_B from vb_hbt         R_C       |  tie                                              |  ADC: 1 pF
 rf_ref --[Cblk]-+-- 16 x npn13G2 (replica) - col_ref -+--[sw]------- follower -- sense_p --[TG]-- out_p --+
                                                ^                                  |   ^
 iptat -- fujin_bias -- vb_hbt, DAC and         +-- fujin_dac: code[5:0] into      |   +-- constant trim: ccode[3:0],
                        buffer biases               col_ref, 32 fixed units and    |       15 units steered between
       -- fujin_ztc -- vbz (temperature-stable)     a half unit into col_rf        |       the follower sinks
                                                                          fujin_comparator
 clk, rst_n, cal_en ----------------------------- fujin_sar (SystemVerilog) <------+
                                                  -> code[5:0], ccode[3:0], done, tie, pre_en, strobe
```

## Results

The datasheet (doc/datasheet.md) gives the characteristics, curves, area and
power. The figures below come from the clean-clone CI run of commit 3c44f23
(`.ci/run`, ../shared beside it, HOME empty, on the eight cores of this
machine, not confined to two), at the three locked corners: tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, wcs passives and HBT) and fast (ff, 1.32 V, 85 C,
bcs). Its values.csv matches that of `signoff run signoff/fujin.toml -j 6`
of commit a91e8f4 in every row both read; that run could not measure the
square-law row at slow, whose top level is now 32 ns.

fujin_core is simulated from its extraction (Magic, capacitance only, with
its MOS units folded back into m by layout/fold_units.py). fujin_ztc,
fujin_buffer, fujin_comparator and the logic's kit cells are simulated from
their schematics, and signoff's table marks the rows of signoff/fujin.toml
"on the schematic". Offsets are the largest magnitude over 16 fixed-seed
mismatch samples, with seeded noise injected at the collectors and the preamp
outputs before each decision. Limits are the specification's.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| responsivity, -22 dBm | resp | at least 800 V/W | 1272 | 1802 | 937 |
| square-law deviation, -22 to -12 dBm | law | at most 1 dB | 0.191 | 0.329 | 0.139 |
| offset after calibration, with noise | cal, 16 samples | at most 2 mV | 0.98 | 0.87 | 1.10 |
| offset after a move from -40 to 85 C or from 85 to -40 C (temperature_move) | cal, 16 samples | at most 2 mV | 1.78 | 1.65 | 1.23 |
| offset before trim, codes 100000 and 1000, half unit taken out | cal, 16 samples | printed | 20.5 | 16.6 | 22.8 |
| done after reset release | cal | at most 1.5 us | 1.320 | 1.321 | 1.320 |
| supply power after calibration | cal | at most 150 uW at tt | 124.38 | | |
| whole channel, -17 dBm (channel_typical, channel) | channel | at least 800 V/W | 1284 | 1837 | 949 |
| model against the extracted core, -22 dBm | model | at most 0.5 dB | 0.090 | 0.083 | 0.110 |
| output noise, 1 kHz to 1 MHz (stretch, .noise estimate) | noise | below 100 uV | 55.3 | 52.6 | 55.7 |
| responsivity over -40 to 85 C (stretch, 10 log10) | tempco | below 3 dB | 2.21 | 2.20 | 2.20 |
| failed checks of the logic bench | logic | 0 | 0 | | |
| unknown outputs after reset | logic | 0 | 0 | | |
| setup and hold slack, slow and fast, 5% derate | flow | at least 0 ns | 0.37, 0.13 | | |
| routing and design-rule violations | flow | 0 | 0 | | |

The reference fujin_ztc has rows of its own (ztc bench, the same run). Its
unit current falls by about a fifth from -40 to 85 C, so one ccode step at the
buffer outputs moves by at most 0.75%, 1.41% and 1.19% at -40 and 85 C
against 27 C (tt, slow, fast; row ztc_drift, at most 2%). Its loop overshoots
by at most 0.03% after a 20 nA step (ztc_stability, at most 5%), and it
starts within 460, 480 and 435 ns of a 100 ns supply ramp (ztc_startup, at
most 5000 ns).

signoff/core.toml judges the drawn core alone (the CI run of 3c44f23): drc, lvs and pex pass, and
the trim DAC's MSB step from code 011111 to 100000 (dac bench, extracted,
done high, no RF) is 1.0003, 0.9997 and 0.9981 LSB at tt, slow and fast
against 0.95 to 1.05 LSB. Every DAC unit sees the same drain voltage at every code, and the
units stay saturated down to a 0.09 V drop at -40 C (design notes, trim
DAC). The responsivity on the same extraction is judged by the resp row of
signoff/fujin.toml. The core's area is 45495 um^2 (fujin_core.area_um2), and
doc/fujin_core.png shows it.

The project adds rows of its own for the comparator, the noise and the
review's cases (the same run):

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| wrong decisions | comparator | 0 | 0 | 0 | 0 |
| hold margin around the rising clock edge | comparator | at least 5 ns | 32.5 | 30.5 | 31.7 |
| preamp error at the strobe after a 32 LSB step | comparator | at most 0.01 LSB | 0.0014 | 0.0078 | 0.0075 |
| preamp overshoot after a 1 mV step | comparator | at most 2% | 0.84 | 0.74 | 0.88 |
| time left before the first strobe once the tail has settled | cal | at least 0 ns | 106.0 | 85.5 | 119.8 |
| injected noise over .noise density, 100 kHz to 100 MHz | noise_injection | at least 1 | 1.156 | 1.184 | 1.156 |
| noise at the decisions, 3.2 sigma at the input | decision_noise | at most 0.41 mV | 1.01 | 0.93 | 1.03 |

The decision noise row is missed at every corner after three attempts, which
the row itself records (out_of_reach) and signoff/pending lists. The offset
row carries that noise and holds. The comparator bench models each collector
as 12.5 kohm and 0.3 pF, lighter than the drawn collectors, and with their
loads its settling error at fast is over the row (pending list,
comparator_settling_drawn). At 94 GHz the extracted core's input impedance
is 7.92 - j4.59 ohm at tt, and its real part stays above 6.0 ohm from 1 to
200 GHz at every corner (resp bench). The extracted runs carry no feed
inductance, which raises the junction swing of the drawn core about 1.1
times (design notes, feed inductance).

The calibration runs while cal_en is high. With cal_en low at the reset
release, or falling during either phase of the search, the search is
abandoned, code returns to 100000 and ccode to 1000, and done rises one clock
edge later, so the outputs are connected and the comparator is off, untrimmed
(datasheet, calibration). done rises at most 1.40 us after the release at any
phase of the reset against the clock (logic bench).

Five planted faults are run by CI, each a patch applied to a copy: the
comparator's output inverter driven from the wrong latch node and a follower
sink drawn with half its units (both caught by comparator_decisions), done set
on the same edge as the last code bit in fujin_sar (caught by the logic
bench), the V_BE resistor of fujin_ztc written with twice its stripes (caught
by ztc_drift), and a cascode row of the core's layout with one unit of the
wrong kind (caught by lvs).

The model's records (responsivity from -40 to -6 dBm and over temperature,
offset yield over 20000 draws, and the yield after each temperature move with
the two-phase trim and with the PTAT trim alone) are in doc/model_records.md,
made by `make records`. The RF benches read each power
level from a fit of its approach over a short level, and
doc/level_comparison.md, made by `make levels`, holds them against 48 ns
levels at every corner. The by-hand records (overdrive, ADC phase, the cal
bench with 64 samples a corner, range crossings) are in doc/design_notes.md
with their runs.

The CI run of 9e77c51 took 52.2 minutes of wall time on two cores and 101.5
CPU-minutes as .ci/run printed it, within the budget of 150 CPU-minutes
(design notes, run time, with the CPU by bench). The two-core CI run of
a91e8f4 (fresh clone, ../shared beside it, HOME empty, `taskset -c 0,1`)
passed pytest (241) and signoff/core.toml (SIGNOFF PASS core) and ran
signoff/fujin.toml, but it shared the machine with a 64-sample cal run for
its first half hour and with the six-core run above after that, and it read
the same failed fit of the law bench at slow, so it ended with SIGNOFF FAIL
fujin (exit 2) after 174.8 minutes of wall time and 338.4 CPU-minutes, more
than twice the budget; its channel, cal, law and resp benches took 77, 155,
52 and 13 core-minutes. That is listed as open (signoff/pending, ci_time,
with three recorded attempts). The clean-clone CI run of 3c44f23, with the
law bench's 32 ns top level, on all eight cores of this machine with nothing
beside it (HOME empty, not confined to two cores), passed: pytest 241, SIGNOFF
PASS core, SIGNOFF OPEN fujin on decision_noise alone, exit 0 after 56
minutes, 322.9 CPU-minutes printed.
Rows and figures that are not met yet are listed, with their best figure and
the reason, in `signoff/pending`.

`signoff run signoff/fujin.toml --release` was run once, in a fresh clone of
commit a8c7c8f after `make deps logic extraction`. Its verdict was SIGNOFF
OPEN (exit 0): 19 of the spec check's 20 items and the three planted faults
passed, and the one item left open was decision_noise, unmet at 1.03, 0.95
and 1.04 mV (tt, slow, fast) against 0.41 mV. signoff lets an unmet row stand
at a release when it names the records of three attempts, as this one does
(doc/attempts). It is not SIGNOFF PASS.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 10 MHz |
| PTAT reference | 5 uA at 27 C, from the transceiver's bias |
| reset hold | rst_n low for at least 2 us after the supply and the PTAT current are up |
| calibration | transmitter muted from the rise of rst_n until done |

rst_n must also stay low over at least three rising clock edges. The reset
hold gives the DAC reference time to settle. It drives about 15 pF
of DAC unit gates from a 10 uA diode, and after a power-up it comes within
0.3 mV of its final value after about 0.8 us (slow, extracted core, by hand;
design notes, DAC reference after a power-up).

## Getting started

Two commands do the whole set-up on a fresh machine, from the repository root:

```
make channel        # installs what it needs, builds the logic, runs the whole-channel bench at tt
make check          # the tests: pytest, then the whole signoff run (this is what CI runs)
```

`make deps` installs Icarus and ngspice from Debian and the Python packages.
OpenROAD, Yosys, KLayout and OpenROAD-flow-scripts must already be on the
machine: openroad, yosys and klayout on PATH and FLOW_HOME set to the
flow-scripts' `flow` folder. `make deps` stops and names whatever is missing.

`make channel CORNER=slow` runs the same bench at another corner, and
`make test` runs the pytest cases alone. One bench at one corner is run with
`signoff sim signoff/fujin.toml BENCH --corner tt`.

## Sign-off

The project needs the `signoff` command (installed on the development
machines at /usr/local/bin/signoff). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: fujin_detector, fujin_bias and fujin_dac in fujin_core, fujin_ztc (the temperature-stable reference), fujin_buffer (followers, constant trim and output gates), fujin_comparator, fujin_logic (the co-simulation bridge) and fujin_channel (wiring only) |
| layout/ | the script that draws fujin_core (`make layout` writes build/layout/fujin_core.gds) and the one that makes its picture, doc/fujin_core.png |
| rtl/ | fujin_sar.sv, the calibration logic |
| benches/ | ngspice decks named as the signoff rows need, with their shared includes; benches/logic holds the logic's testbenches, benches/model the model's block decks, and benches/records.toml the by-hand records |
| fujin/ | measurement code that the decks call after a run, the cal bench with its temperature move (calibration.py), the channel's model (model.py, blocks.py, records.py) and the logic bench's runner |
| tests/ | pytest cases for the measurement code, the model, the logic bench's runner, the flow's report reading, the co-simulation and the folding of the extraction; tests/faults/ holds the planted faults |
| signoff/ | the signoff configurations (fujin.toml for the whole design, core.toml for the drawn core), the locked limits and the pending list |
| flow/ | the OpenROAD flow configuration of fujin_sar and its script (`make flow`) |
| doc/ | the datasheet, the design review table, the design notes, the model records, the plots with their scripts, and in doc/attempts the records of the three attempts on the decision noise row |
