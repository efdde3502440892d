# fujin-sense datasheet

fujin-sense is a 94 GHz transmit power detector for every channel of a
W-band backhaul transceiver in IHP SG13G2. It turns the power available at
its matched RF input into a differential voltage for the link controller's
ADC, at 937 V/W or more at -22 dBm over the process, supply and temperature
corners, and it nulls its own offset at start-up.

Sixteen npn13G2 units in common emitter take the RF through a blocking
capacitor and a small termination (R_T, C_T). Their collector current rises
with the square of the junction swing, so the collector voltage falls by an
amount proportional to the input power. An identical replica half sees a
terminated dummy network and no signal, so the zero-power level is set by
matching rather than by an assumed bias point. NMOS source followers buffer
both collectors to the ADC. At start-up, with the transmitter muted, the
search first ties both follower gates to the RF collector and nulls the
follower and comparator offsets with a 4-bit constant trim, a
temperature-stable current steered between the follower sinks. A 6-bit
search then steers a binary PMOS DAC into the replica collector (and a fixed
half-scale current into the RF collector) until a comparator at the follower
outputs sees zero. The codes are then frozen, the comparator is switched off
and the register clock is gated. The constant trim does not move with
temperature and the DAC follows the PTAT current like the offsets it trims,
so the zero holds when the chip's temperature moves after the calibration.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | RF input | 94 GHz tap from the coupler through the L-section match; the extracted core's input is 7.9 - j4.6 ohm at tt |
| rf_ref | RF input | the replica half's input, driven by an identical match terminated in 50 ohm |
| iptat | input | PTAT reference current, 5 uA at 27 C |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset; its rising edge starts a calibration |
| cal_en | input | calibration enable, held high from the rise of rst_n until done; low at that rise or falling during the search, it ends the search at the reset code 100000 |
| out_p, out_n | output | differential output into the ADC's 1 pF; out_p - out_n rises with power |
| done | output | high once the codes are frozen, the outputs are connected and the comparator is off; neither code changes while done is high |
| code[5:0] | output | PTAT trim code found by the search, or 100000 if the search was ended by cal_en |
| ccode[3:0] | output | constant trim code found by the search's first four decisions, or 1000 if the search was ended by cal_en; 0 or 15 means the constant trim ran out of range |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 10 MHz |
| PTAT reference | 5 uA at 27 C, rising with absolute temperature |
| reset hold after power-up | rst_n low for at least 2 us after the supply and the PTAT current are up |
| reset length | rst_n low over at least three rising clock edges |
| calibration | transmitter muted from the rise of rst_n until done |
| input power | -22 to -12 dBm in the square-law range; an overdrive to -6 dBm for 100 ns recovers within 78 ns (overdrive bench, by hand, tt, extracted core) |

The 2 us hold lets the references settle. The DAC reference drives about
15 pF of DAC unit gates from a 10 uA diode and comes within 0.3 mV of its
final value about 0.8 us after a power-up (slow, extracted core, by hand).
The constant trim's reference, fujin_ztc, reaches 1% of its current 435 to
480 ns after a 100 ns supply ramp (ztc bench, schematic, by hand, commit
cb0cc09). A calibration with the RF on
drives the code to one end of its range, so the transmitter must be muted.

## Characteristics

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case
passives and HBT) and fast (ff, 1.32 V, 85 C, best-case passives and HBT).
fujin_core is simulated from its extraction (Magic, capacitance only, with
the parallel MOS units folded into m), fujin_buffer, fujin_comparator and the
logic's kit cells from their schematics, and the search logic runs in Icarus
inside ngspice. Offsets are the largest magnitude over 16 fixed-seed mismatch
samples a corner. The rows come from the clean-clone CI run of commit
3c44f23 (HOME empty, eight cores, not confined to two); its values.csv
matches that of `signoff run signoff/fujin.toml -j 6` of commit a91e8f4 in
every row that both read, and adds the square-law row, which that run could
not measure at slow (design notes, benches and measurement).

| Parameter | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| responsivity at -22 dBm | at least 800 V/W | 1272 | 1802 | 937 | extracted core (resp) |
| square-law deviation, -22 to -12 dBm | at most 1 dB | 0.191 | 0.329 | 0.139 | extracted core (law) |
| whole channel at -17 dBm, after calibration | at least 800 V/W | 1284 | 1837 | 949 | extracted core, whole channel (channel) |
| offset after calibration | at most 2 mV | 0.98 | 0.87 | 1.10 | whole channel, 16 samples (cal) |
| offset after a move from -40 to 85 C or from 85 to -40 C | at most 2 mV | 1.78 | 1.65 | 1.23 | whole channel, 16 samples (cal) |
| offset before trim, at codes 100000 and 1000 | printed | 20.5 | 16.6 | 22.8 | whole channel, 16 samples (cal) |
| done after reset release | at most 1.5 us | 1.320 | 1.321 | 1.320 | whole channel (cal) |
| supply power after calibration | at most 150 uW at tt | 124.38 | | | whole channel (cal) |
| model against extracted core, -22 dBm | at most 0.5 dB | 0.090 | 0.083 | 0.110 | model (model bench) |
| output noise, 1 kHz to 1 MHz (stretch, estimate from .noise) | below 100 uV | 55.3 | 52.6 | 55.7 | extracted core (noise) |
| responsivity spread over -40 to 85 C (stretch) | below 3 dB | 2.21 | 2.20 | 2.20 | extracted core (tempco) |
| DAC step from code 011111 to 100000 | 0.95 to 1.05 LSB | 1.0003 | 0.9997 | 0.9981 | extracted core (dac, signoff/core.toml) |
| logic bench failures | 0 | 0 | | | Icarus, on the model's figures at tt |
| unknown outputs after reset | 0 | 0 | | | Icarus |
| setup and hold slack of the routed logic | at least 0 ns | 0.37, 0.13 | | | OpenROAD flow, slow and fast corners, 5% derate |
| routing and design-rule violations | 0 | 0 | | | OpenROAD flow with the kit's fill |

The whole-channel responsivity is a little above the core's, mostly because
the channel bench measures at -17 dBm, where the square law has begun to expand.
The model's figures and the flow's come from the model and flow benches of
the same run.

The noise at each comparator decision is 0.31 mV rms at tt (3.2 sigma 1.01
mV, decision_noise bench, an estimate from .noise), over the 0.41 mV that the
offset budget allowed for it. The cal bench injects seeded noise of that
density at the collectors and the preamp outputs until done, so the offset
row above carries it. What one ADC sample sees, integrated from 1 kHz to
10 GHz, is about 0.35 mV rms at tt (noise bench, extracted core, the same CI run).

## Curves

Responsivity against power at the three corners, the model's lines with the
extracted core's -22 dBm points (model records):

![Responsivity against power](model_power.png)

Responsivity at -22 dBm against temperature, from the model with the swing
and follower gain held at the corner's temperature (model records). The
extracted core's own spread (tempco bench) is 2.19 dB, a little more than the
model's 1.82 dB.

![Responsivity against temperature](model_temperature.png)

Offset after calibration over the 48 mismatch samples (cal bench, CI run),
made by doc/plots/offset.py:

![Offset after calibration](offset_after_calibration.png)

The drawn core:

![fujin_core layout](fujin_core.png)

## Area

| Block | Area | Source |
|---|---|---|
| fujin_core (HBT pair, loads, RF network, bias mirror, DAC array) | 45495 um^2 | signoff, fujin_core.area_um2 |
| fujin_sar, routed with fill | 237.1 um x 237.1 um | OpenROAD flow at 10% utilization (flow bench, the same CI run) |

The logic block is mostly empty. The kit's global density rules need 35% on
every metal, which the block reaches only with the kit's fill and a wide
margin (design notes, logic flow). Inside a larger chip the top level's own
fill would allow a far smaller block. The buffer and comparator are not
drawn yet, so they have no area here.

## Power

Supply power after calibration at tt, by block, from one by-hand run of the
cal bench's nominal deck with an ammeter in each block's supply (folded
extraction, with the former DAC, whose reference ran 5 uA). The DAC
reference now runs 10 uA, which adds about 6 uW to fujin_core. fujin_ztc
draws 4.2 uA at tt (5.0 uW, a DC run of the cell by hand, commit 07d575f), and the constant trim's 15.5
units add about 1.5 uA to the followers. The power row reads 124.38 uW (cal,
CI run of commit 3c44f23):

| Block | Power |
|---|---|
| fujin_core (detector halves, bias, DAC) | 68.7 uW |
| fujin_buffer (followers and pin gates) | 42.9 uW |
| fujin_comparator (off after done) | 0.02 uW |
| logic interface cells (kit buffers) | 0.11 uW |
| fujin_ztc (temperature-stable reference) | 5.0 uW |
| total of the former channel, by hand | 111.7 uW |
| fujin_sar, routed, clock gated after done | 7.9 uW at slow, 12.0 uW at fast (the flow bench's power report, the same CI run) |
| PTAT reference, from the transceiver | 5 uA at 27 C |

The routed logic's power is not in the power row, because the logic runs in
Icarus in the whole-channel benches. Added to it, the channel stays under
150 uW. The logic still draws power after done because the free clock keeps
driving the synchronisers and the clock tree.

## Calibration

After the reset release the search takes ten decisions of one clock period
each. The first four set the constant trim ccode while tie holds the sense_p
follower's gate on the RF collector, so the comparator sees only the follower
and comparator offsets. The other six set the DAC code with the gates untied.
done rises 1.32 us after rst_n at every corner for a release 20 ns before a
clock edge, and at most 1.40 us for a release just after an edge (logic
bench). Both phases round to the nearest code with a half unit that is moved
or removed afterwards, so the residue after calibration is about half an LSB
plus the DAC's step errors and the comparator's offset and noise. One LSB of
code at the outputs is 0.99 mV at tt, 0.83 mV at slow and 1.09 mV at fast, and
one ccode step 0.61, 0.49 and 0.71 mV (model records).

cal_en must stay high from the release until done for a calibration. If it
is low at the release, or falls during either phase, the search is abandoned,
code returns to 100000 and ccode to 1000, and done rises one clock edge later.
The channel is then in its normal state after done, with the outputs
connected and the comparator off, but untrimmed.

**Temperature after calibration.** The constant trim's step holds within
1.41% over -40 to 85 C, because its reference falls as the followers' g_m
does, and the DAC's trim follows the PTAT current like the collector offsets
it cancels, so a calibration holds when the chip's temperature moves anywhere
in -40 to 85 C afterwards. Calibrated at -40 C and read at 85 C, and the
reverse, the 16 fixed-seed samples a corner stay within 1.78 mV (row
temperature_move, cal bench, CI run of commit 3c44f23). A by-hand run of 64 samples a
corner read up to 2.44 mV at tt, 1.82 mV at slow and 1.83 mV at fast after the
cold-to-hot move, and up to 1.78 mV after the hot-to-cold one: 1 of 189
samples went over 2 mV, one whose collector offset has a part that stays
constant with temperature (design notes, records for the datasheet). The
model puts 99.85 to 99.91% of channels within 2 mV after a move from -40 to
85 C, 100% after one from 85 to -40 C and 99.98 to 99.99% after a warm-up
from 27 to 85 C, against 95.8 to 97.2%, 99.98 to 99.99% and 99.92 to 99.97%
with the PTAT trim alone (model records). A calibration in a warm unit holds
best.

The ADC's sampling phase does not disturb the search: with the track start
moved across a whole clock period, every sample ended at the same code
(former search of six decisions, by hand).

## Overdrive

At -6 dBm the output change is 425 mV at tt, and the RF half's base-collector
junction is forward biased by at most 0.22 V. After 100 ns at -6 dBm, the
output is back within 1% of its -22 dBm level 78 ns after the RF drops back
(overdrive bench, by hand, tt).
