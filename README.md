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

Every figure below is from the schematic in transistors (no layout is drawn
yet), run by `signoff sim` or `signoff run` as named. Limits are the
specification's.

RESULTS_TABLE

Rows that are not met or not built yet are listed, with their best figure and
the reason, in `signoff/pending`.

## Getting started

Two commands do the whole set-up on a fresh machine, from the repository root:

```
make channel        # installs what it needs, builds the logic, runs the whole-channel bench at tt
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
| rtl/ | fujin_sar.sv, the calibration logic |
| benches/ | ngspice decks named as the signoff rows need, with their shared includes |
| fujin/ | measurement code that the decks call after a run |
| tests/ | pytest cases for the measurement code and the co-simulation |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
