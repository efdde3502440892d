# fujin-sense

fujin-sense is a 94 GHz transmit power detector for every channel of a W-band
backhaul transceiver in IHP SG13G2. A differential npn13G2 square-law detector
compares an RF half with an identical replica half that sees a terminated
network and no signal. At start-up, with the transmitter muted, a 6-bit SAR
search steers a PMOS trim DAC into the replica collector until a comparator at
the follower outputs sees zero. The code is then frozen, the comparator is
switched off and NMOS source followers drive the link controller's ADC with a
differential voltage that rises with RF power.

```
 rf_in --[Cblk]--+-- 16 x npn13G2 (RF) ------ col_rf --+-- follower -- sense_n --[TG]-- out_n --+
      R_T + C_T  |   R_B from vb_hbt         R_C       |                                        |  ADC: 1 pF
 rf_ref --[Cblk]-+-- 16 x npn13G2 (replica) - col_ref -+-- follower -- sense_p --[TG]-- out_p --+
                                                ^                        |
 iptat -- fujin_bias -- vb_hbt, DAC and         +-- fujin_dac: code[5:0] into col_ref,         fujin_comparator
                        buffer biases               32 fixed units and a half unit into col_rf  (preamp, StrongARM,
                                                                                                NOR latch)
 clk, rst_n, cal_en ----------------------------- fujin_sar (SystemVerilog) <---------------------+
                                                  -> code[5:0], done, pre_en, strobe
```

## Results

All figures come from one full `.ci/run` (pytest, then `signoff run` of
signoff/core.toml and signoff/fujin.toml) in a fresh clone of commit @@commit@@,
with ../shared beside it and HOME empty, at the three locked corners: tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives and HBT) and fast (ff,
1.32 V, 85 C, bcs). fujin_core is simulated from its extraction (Magic,
capacitance only, with its MOS units folded back into m by
layout/fold_units.py). fujin_buffer, fujin_comparator and the logic's kit
cells are simulated from their schematics. Offsets are the largest magnitude
over 16 fixed-seed mismatch samples, with seeded noise injected at the
collectors and the preamp outputs until done. Limits are the specification's.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| responsivity, -22 dBm | resp | at least 800 V/W | @@responsivity@@ |
| square-law deviation, -22 to -12 dBm | law | at most 1 dB | @@square_law@@ |
| offset after calibration, with noise | cal, 16 samples | at most 2 mV | @@offset@@ |
| offset before trim, code 100000, half unit taken out | cal, 16 samples | printed | @@offset_before_trim@@ |
| done after reset release | cal | at most 1.5 us | @@done_time@@ |
| supply power after calibration | cal | at most 150 uW at tt | @@power@@ | | |
| whole channel, -17 dBm (channel_typical, channel) | channel | at least 800 V/W | @@channel@@ |
| model agreement | model | at most 0.5 dB | not built | | |
| output noise, 1 kHz to 1 MHz (stretch, .noise estimate) | noise | below 100 uV | @@output_noise@@ |
| responsivity over -40 to 85 C (stretch, 10 log10) | tempco | below 3 dB | @@responsivity_over_temperature@@ |
| logic bench, reset test, flow slack and violations | logic, flow | | not built | | |

signoff/core.toml judges the drawn core alone: drc, lvs and pex pass, and
its responsivity into the buffer and ADC load (core_resp bench, extracted) is
@@core_resp@@ V/W at tt, slow and fast against at least 800 V/W. Its area is
@@area@@ um^2 (fujin_core.area_um2). The picture is doc/fujin_core.png.

The project adds rows of its own for the comparator, the noise and the
review's cases (same run):

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| wrong decisions | comparator | 0 | @@comparator_decisions@@ |
| hold margin around the rising clock edge | comparator | at least 5 ns | @@comparator_hold@@ |
| preamp error at the strobe after a 32 LSB step | comparator | at most 0.01 LSB | @@comparator_settling@@ |
| preamp overshoot after a 1 mV step | comparator | at most 2% | @@comparator_stability@@ |
| time left before the first strobe once the tail has settled | cal | at least 0 ns | @@comparator_tail@@ |
| injected noise over .noise density, 100 kHz to 100 MHz | noise_injection | at least 1 | @@noise_injection@@ |
| noise at the decisions, 3.2 sigma at the input | decision_noise | at most 0.41 mV | @@decision_noise@@ |

The decision noise row is missed at every corner after three attempts, which
signoff/pending lists. The offset row carries that noise and holds. At 94 GHz
the extracted core's input impedance is @@zin@@ at tt, and its real part
stays above @@zin_min@@ ohm from 1 to 200 GHz at every corner (resp bench). At
-12 dBm and slow the RF collector sits at @@col_rf@@ V with its
base-collector junction @@vbc@@ mV forward, and the follower sink keeps
@@sink@@ V (law bench). The extracted runs carry no feed inductance, which
raises the junction swing of the drawn core about 1.1 times (design notes,
feed inductance).

The run took @@wall@@ of wall time on 8 cores and @@cpu@@ CPU-minutes, against
a budget of 150 CPU-minutes that it misses (pending as ci_cpu_time).

Rows that are not met or not built yet are listed, with their best figure and
the reason, in `signoff/pending`.

## Getting started

Two commands do the whole set-up on a fresh machine, from the repository root:

```
make channel        # installs what it needs, builds the logic, runs the whole-channel bench at tt (about @@channel_min@@ min)
make check          # the tests: pytest, then the whole signoff run (this is what CI runs)
```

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
| cells/ | one SPICE subcircuit per block: fujin_detector, fujin_bias and fujin_dac in fujin_core, fujin_buffer, fujin_comparator, fujin_logic (the co-simulation bridge) and fujin_channel (wiring only) |
| layout/ | the script that draws fujin_core (`make layout` writes build/layout/fujin_core.gds) and the one that makes its picture, doc/fujin_core.png |
| rtl/ | fujin_sar.sv, the calibration logic |
| benches/ | ngspice decks named as the signoff rows need, with their shared includes |
| fujin/ | measurement code that the decks call after a run |
| tests/ | pytest cases for the measurement code, the co-simulation and the folding of the extraction; tests/faults/ holds the planted faults |
| signoff/ | the signoff configurations (fujin.toml for the whole design, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the design review table and the design notes |
