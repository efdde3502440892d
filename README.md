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

All figures come from one full `.ci/run` (pytest and `signoff run`) in a
fresh clone of this landing's circuits and benches, on the schematic in
transistors (no layout is drawn yet), at the three locked corners: tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C, wcs passives and HBT) and fast (ff, 1.32 V,
85 C, bcs). Offsets are the largest magnitude over 16 fixed-seed mismatch
samples. Limits are the specification's.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| responsivity, -22 dBm | resp | at least 800 V/W | 1471 | 2050 | 1099 |
| square-law deviation, -22 to -12 dBm | law | at most 1 dB | 0.21 | 0.33 | 0.15 |
| offset after calibration | cal, 16 samples | at most 2 mV | 0.77 | 0.65 | 0.71 |
| offset before trim, code 100000 | cal, 16 samples | printed | 23.9 | 19.7 | 26.4 |
| done after reset release | cal | at most 1.5 us | 0.920 | 0.921 | 0.920 |
| supply power after calibration | cal | at most 150 uW at tt | 111.7 | | |
| whole channel, -17 dBm (channel_typical, channel) | channel | at least 800 V/W | 1539 | 2226 | 1123 |
| model agreement | model | at most 0.5 dB | not built | | |
| output noise, 1 kHz to 1 MHz (stretch, .noise estimate) | noise | below 100 uV | 67.2 | 64.8 | 66.6 |
| responsivity over -40 to 85 C (stretch, 10 log10) | tempco | below 3 dB | 2.19 | 2.21 | 2.19 |
| logic bench, reset test, flow slack and violations | logic, flow | | not built | | |

The project adds rows of its own for the comparator and the review's cases.
The comparator rows come from later `signoff sim` runs of the comparator and
decision_noise benches at each corner (schematic), with the cascoded preamp and
R_B of 255 ohm:

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| wrong decisions | comparator | 0 | 0 | 0 | 0 |
| hold margin around the rising clock edge | comparator | at least 5 ns | 32.6 | 30.5 | 31.9 |
| preamp error at the strobe after a 32 LSB step | comparator | at most 0.01 LSB | 0.0022 | 0.0067 | 0.0052 |
| preamp overshoot after a 1 mV step | comparator | at most 2% | 0.85 | 0.80 | 0.89 |
| noise at the decisions, 3.2 sigma at the input | decision_noise | at most 0.41 mV | 1.09 (missed) | 1.01 (missed) | 1.09 (missed) |

The input impedance of the core at 94 GHz is 9.6 - j4.6 ohm at tt, and its
real part stays above 7.3 ohm from 1 to 200 GHz at every corner (resp bench).
At -12 dBm and slow the RF collector sits at 0.74 V with its base-collector
junction 17 mV forward, and the follower sink keeps 0.38 V (law bench).

Rows that are not met or not built yet are listed, with their best figure and
the reason, in `signoff/pending`.

## Getting started

Two commands do the whole set-up on a fresh machine, from the repository root:

```
make channel        # installs what it needs, builds the logic, runs the whole-channel bench at tt (about 18 min)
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
| tests/ | pytest cases for the measurement code and the co-simulation |
| signoff/ | the signoff configurations (fujin.toml for the whole design, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the design review table and the design notes |
