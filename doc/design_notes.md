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

## Trim DAC

The DAC steers unit currents into the replica collector, so a code N moves it
by R_C N I_unit, with I_unit = 10 uA (T / 300.15 K) / 110 = 91 nA at 27 C from
the DAC diode in fujin_bias. The 32 fixed units on the RF collector balance
code 100000, and the half unit on the RF collector during the search rounds
the result. One LSB at the outputs is A_F R_C I_unit, with A_F the follower
gain (0.98 mV at tt). Every unit feeds its collector through a switch, and
the switches of a bit are as wide as its units, so all units of all bits see
the same drain voltage at every code. The first cell had one 1 um switch a bit, and the MSB's switch
dropped 20 mV where the LSB's dropped almost nothing, which made the MSB step
0.93 LSB (DC run, extracted core, slow).

| Device | Size | Why |
|---|---|---|
| unit (and the diode's units) | W 4 um, L 4 um | W/L of 1 keeps V_DSsat under the headroom at -40 C; 16 um^2 keeps the match of the former unit with little more drain capacitance |
| switch, a unit's share | W 0.15 um, L 0.13 um, W scaled with the bit | 1.4 mV at 91 nA, the same for every bit; the LSB's and the half unit's switches are 0.3 um, the narrowest with a contact |
| half unit | two units in series | half a unit at every corner, with the unit's own match and headroom |
| DAC diode | 110 units at 10 uA | twice the former current, so the reference settles well within the reset hold after a power-up |

**Inversion level.** The unit runs at gm/I_D of 24 /V at 27 C and 31 /V at
-40 C, about 0.8 of the weak-inversion limit, an inversion coefficient near
0.3 (moderate inversion at its weak end). The kit's V_DSsat for it is 0.111 V
at 27 C and 0.087 V at -40 C (PSP's vdss, schematic, one unit at the DAC's
current). At -40 C it keeps 96.8% of its current at a V_SD of 85 mV. The
former 1 um by 8 um unit was in moderate to strong inversion (13.4 /V,
V_DSsat 0.152 V at 27 C and 0.119 V at -40 C, 91.7% at 85 mV), so it needed
more than the 0.10 V it had. V_DSsat follows W/L alone once W/L is 1 or more
(6 um by 6 um reads the same 0.087 V), while a narrower unit goes towards
strong inversion (4 um by 9 um, 0.095 V).

**Headroom at -40 C.** The least drop across R_C comes with bcs resistors and
the fast process when cold. The dac bench reads it at each corner and again at
-40 C in the same run (extracted core, done high, no RF, signoff sim of the
drawn 4 um units):

| Corner | MSB step (LSB) | least unit V_SD, least drop (V) | MSB step at -40 C | the same at -40 C (V) |
|---|---|---|---|---|
| tt | 1.0003 | 0.1747, 0.1763 | 0.9909 | 0.1351, 0.1362 |
| slow | 0.9997 | 0.1430, 0.1446 | 0.9997 | 0.1430, 0.1446 |
| fast | 0.9981 | 0.1948, 0.1962 | 0.9924 | 0.1252, 0.1260 |

A drop of 0.09 V, which the later T^2 bias nears at code 63 (0.096 V), leaves
the unit 0.0886 V after its switch, over its V_DSsat of 0.087 V.

**Area and match.** The kit draws a threshold error of 2.2 mV um over the
square root of the area, 0.55 mV for 16 um^2, which gives about 1.4% of
current at 27 C and 1.8% at -40 C, where gm/I_D is highest. The kit also draws
a width error of 4 nm for every instance, and a bit is one instance with m,
so the whole bit moves together. On the 1 um unit that was 0.4% of every bit
and the largest part of the MSB step error. At 4 um it is 0.1%. DC runs of
fujin_dac with the diode, 200 seeds a corner, read:

| Corner | unit sigma | MSB step error, 3.2 sigma | the same at the outputs |
|---|---|---|---|
| tt | 1.40% | 0.356 LSB | 0.35 mV |
| slow | 1.79% | 0.454 LSB | 0.37 mV |
| fast | 1.19% | 0.302 LSB | 0.32 mV |

That is about the former unit's 0.35 to 0.40 mV, still over the budget's
0.26 mV (dac_step in the pending list). The half unit reads 0.500 to 0.503
LSB over the corners, with a sigma of 0.004 to 0.006 LSB.

**Collector load.** The units' drain junction and gate overlap grow with the
width, and they reach the collectors through the on switches. A first cut
with 6 um by 6 um units and 0.5 um of switch a unit at L 0.5 um matched
better (0.93% at tt) but loaded the collectors far more, and its RF levels
and comparator settling no longer held. An AC run at 1 MHz of the extracted
core (tt, by hand) reads:

| Node | 1 um by 8 um units | 6 um by 6 um units | 4 um by 4 um units |
|---|---|---|---|
| col_ref, codes 0, 32 and 63 | 0.26, 0.37, 0.61 pF | 0.30, 0.65, 1.00 pF | 0.28, 0.47, 0.66 pF |
| col_rf | 0.34 pF | 0.56 pF | 0.41 pF |

About 0.93 fF a micron of unit width reaches the collector, and the short
switches add a third of what the 0.5 um ones did (a bit of 32 units with its
switches, schematic: 0.32 pF for the first cut, 0.14 pF now, 0.10 pF for the
former unit). With R_C of 12.5 kohm the collector's time constant at mid code
grows by about a quarter over the former DAC. The RF levels were compared
with their long runs again on this netlist (section Benches and measurement).

A dumped bit's source node sits near 0.4 V, where its dump switch conducts,
and it shares its charge with the collector when the bit turns on. The
search's settling is judged on the whole channel by the cal bench's offset
row. The comparator bench models the collector as 12.5 kohm and 0.3 pF, under
the 0.47 pF it has now at code 32 (0.37 pF with the former DAC), so its
settling row reads the preamp and follower alone and not the collector.

## Drawn core

The layout is written by `layout/fujin_core.py` (`make layout`), and
doc/fujin_core.png shows it. signoff reports fujin_core.area_um2 = 45495
(`signoff run signoff/core.toml` by hand, with the 4 um DAC units; 53698 with
the former array and 66712 with the 6 um first cut).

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

**DAC array.** The 95 units, the two units of the half unit and the 110 units
of the reference diode fill nine rows of 23 places, ringed by gate poly on
field. The LSB sits in the centre place. Each other group fills whole columns
from the middle outwards on the left, and the point reflection of every place
about the centre carries the same group, so each group is two compact blocks
with a common centroid. The half unit takes the two places left of the LSB,
its two units joined on Metal1, and two diode units take their reflections.
The taps sit at the same distances either side of the centre. Neighbouring
columns turn their drains towards each other and share one Metal3 strap, and
where both places hold the same group the two units are drawn as the two
fingers of one device with a shared drain. The straps of a group meet on a
Metal4 line under the switch row. The ring rows are as tall as the units:
with the former 1 um rows their gate poly reached into the first row of
units. The switch row holds one switch pair a bit, each as wide as its units.
Its gates are 0.13 um long, too short to enclose a contact, so each gate head
widens to 0.3 um below the Activ.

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

**Wider R_B shorted the two bases.** R_B went from 1 kohm to 255 ohm for the
decision noise, first as rppd 2 um by 1.7 um. Drawn at that width it reached
the other half's base strap, and lvs found base_rf, base_ref and vb_hbt merged
into one net. R_B is now 1 um by 0.72 um, which gives the same 255 ohm in an
operating point of the kit's rppd (254.7 ohm against 250.0 ohm at 0.7 um), and
drc and lvs pass.

**Magic's units tripled the run time.** Magic writes every drawn unit of the
DAC array and the mirrors as a transistor of its own, 219 MOS where the
schematic has 47 instances with m, and every bench that includes the core
took about three times the schematic's CPU a step. `make extraction` runs
`signoff extract` and then layout/fold_units.py, which folds units with the
same model, size, gate, body and channel nodes back into one instance with m,
and signoff simulates that netlist (the extracted key of fujin_core). It keeps
every wiring capacitor and every npn13G2 instance, and pex checks it against
the schematic. The resp bench at fast took 12.6 CPU-minutes on Magic's
netlist and 5.1 on the folded one (24 ns level, by hand).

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
further into forward bias, so R_T was first drawn 25.5 um wide (about 9 ohm). That
leaves the junction 2.6 mV further from forward bias than the baseline and
moves the deviation by -0.006 dB. The extracted runs of signoff carry no
inductance, so they read a junction swing about 10% lower than the drawn core
will have, and a responsivity about 20% lower. signoff/core.toml (core_resp,
extracted) reads 1125.6 V/W at tt, 1597.1 at slow and 828.8 at fast, so the
fast corner keeps only 0.15 dB over the 800 V/W row.

R_B of 255 ohm then took another 3.5% of the swing, and the resp bench at fast
on the folded extraction read 801.3 V/W (by hand). R_T is now 22 um wide
(about 10 ohm), which reads 934.2 V/W there. The law bench at slow was run
again by hand with the inductances above, R_T of 22 um and R_B of 255 ohm
(schematic netlist, same levels):

| Run (law, slow, schematic) | R_T width | Inductance | Deviation (dB) | vbc_v at -12 dBm (mV) | col_rf_v (V) | Responsivity (V/W) |
|---|---|---|---|---|---|---|
| as drawn now, R_B 255 ohm | 22 um | as drawn | 0.384 | 41.3 | 0.7200 | 2302 |

The deviation moves by 0.044 dB from the baseline, within the 0.1 dB we
allow. The base-collector junction was already 20.7 mV forward at the top
level in the baseline, and it is now 41.3 mV forward, 20.6 mV further. That
is a fifth of what the plan allowed at this level (about 0.12 V), the sink
keeps 0.36 V, and the extracted responsivity at fast keeps 0.67 dB over its
row instead of 0.01 dB, so we take it. The signoff runs carry no inductance
and read the lower swing.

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

## Constant trim

The PTAT trim follows the offsets that scale with I_C R_C (HBT area, R_C) and
not the constant ones, the follower pair (1.2 to 1.36 mV sigma) and the
comparator (0.25 to 0.32 mV). Calibrated at T_cal and read at T_read, their
sum came back scaled by T_read/T_cal - 1, 0.54 from -40 to 85 C, and sample 6
at tt read -1.91 mV at 85 C after a calibration at -40 C (records for the
datasheet, below). The search now starts with four decisions on a constant
trim code ccode while tie holds the sense_p follower's gate on col_rf instead
of col_ref. Both followers then see one collector, so the comparator sees only
V_F + V_C (follower and comparator offsets), and ccode nulls it with a
temperature-stable current. The six decisions on code follow with the gates
untied and null the rest with the PTAT trim. Read at another temperature the
output is

    V_out(T_read) = -V_C + r_2 T_read/T_cal - r_1 (T_read/T_cal - 1) + e_F

with r_1 and r_2 the residues of the two phases at the comparator, V_C the
comparator's own offset (it stays, at every temperature) and e_F the drift of
the constant trim's shift. The constant offsets themselves no longer move.

Each of the 15 units (bit weights 1, 2, 4 and 8, about 71 nA each from vbz)
is steered into the sink of sense_n when its bit is high and into that of
sense_p when it is low, so the total current in the followers stays the same
at every code and one ccode step moves the output by 2 I_unit/g_m, about
0.8 mV at tt. A half unit (two units in series) sits on sense_p while tie is
high and moves to sense_n when it falls, so the constant phase rounds its
result as the half unit of the DAC rounds the code. The shift I_unit/g_m stays
flat over temperature as long as g_m follows the PTAT sink, which holds in
weak inversion. The followers run in moderate inversion, so the shift grows
by several percent from -40 to 85 C, and that is carried in the budget below.

| Device | Size | Why |
|---|---|---|
| tie switches | PMOS, W 4 um, L 0.13 um | the collectors sit within 0.25 V of vdd, where only a PMOS conducts; no DC current flows into the gate; 4 um for the comparator's settling at slow |
| trim unit | NMOS, W 2 um, L 4 um | the vbz diode's unit; weak inversion, saturated from about 0.1 V, and the sense nodes stay above 0.24 V |
| steering switches | NMOS, W 0.3 um, L 0.13 um | the narrowest with a contact; a few fF on the sense nodes |

**Offset budget after a move.** In the plan's terms, for a calibration at
-40 C read at 85 C at the typical corner (T_read/T_cal = 1.536), with the
model's parameters (model records, 3.2 sigma for drawn terms):

| Residue at the outputs | at calibration | factor | after the move |
|---|---|---|---|
| code quantisation, half an LSB | 0.38 mV | 1.536 | 0.59 mV |
| code MSB step error | 0.29 mV | 1.536 | 0.45 mV |
| decision noise in the code phase | 1.01 mV | 1.536 | 1.55 mV |
| ccode quantisation, half a ccode LSB | 0.30 mV | 0.536 | 0.16 mV |
| decision noise in the ccode phase | 1.01 mV | 0.536 | 0.54 mV |
| drift of the ccode shift (4.9% of a 5.2 mV shift) | 0 | | 0.25 mV |
| comparator offset | 0.62 mV | 1 | 0.62 mV |
| plain sum | | | 4.16 mV |
| root sum of squares of the drawn terms, with the quantisation as uniform | | | 0.67 mV rms |

The drift line takes the model's own reading of the ccode LSB, 85 C over
-40 C (1.049 at tt, 1.037 to 1.082 over the corners), which its block deck
reads with the diode's own unit and which is larger than the ztc bench's
1.41% at its worst. Before the reference fell with temperature that line was
1.04 mV (20% of the shift) with 0.06 mV more for the reference's own drift.

The plain sum is far over 2 mV, as it was at the calibration temperature
(2.3 to 2.6 mV), because it adds every term at its worst. Drawn together, the
model puts 99.85 to 99.91% of channels within 2 mV for this move, 100% for
85 to -40 C and 99.98 to 99.99% for a warm-up from 27 to 85 C, against 95.8
to 97.2%, 99.98 to 99.99% and 99.92 to 99.97% with the PTAT trim alone (model
records, commit d1c899e). With the step that drifted by a fifth, the same
model kept 98.77 to 99.15% for the cold-to-hot move (model records of commit
d703079). The model's netlist draws other mismatch since the reference gained
devices, so its follower and comparator sigmas read 1.11 to 1.28 mV and 0.186
to 0.204 mV against 1.46 to 1.69 mV and 0.226 to 0.233 mV before, over 16
seeds a corner. The transistor runs of the temperature_move row are below.

**Tie switch width.** With 1 um tie switches the comparator bench read a
settling error of 0.0105 LSB at slow against the row's 0.01 LSB (0.0081 LSB
with the former buffer, whose follower gate sat on col_ref itself). The switch
in series with the follower's gate slows the replica side. At 4 um it reads
0.0078 LSB (comparator bench, slow, schematic, by hand).

**KLU in the comparator bench.** With the tie switches in the buffer, the
comparator bench's transient fell to steps of about 5 ps once pre_en fell at
2450 ns and ran for minutes instead of 42 s. The waveforms were smooth. It
went away without the off tie switch, and without KLU with both switches in,
so the comparator bench now runs without KLU (tt, by hand, 42 s of CPU). The
cal and channel benches keep KLU.

**Constant trim LSB over temperature.** The shift of one ccode step does not
hold as well as weak inversion would give. With a flat unit current (within
1% over -40 to 85 C) one step moves the outputs by 0.543, 0.598 and 0.654 mV at
-40, 27 and 85 C at tt, 0.449, 0.496 and 0.553 mV at slow and 0.644, 0.694 and
0.757 mV at fast (DC runs of fujin_buffer with fujin_ztc, vbn from a PTAT diode
and the collectors held at their level, by hand, commit 3351f8f). That is 17 to
23% from -40 to 85 C, where the plan assumed about 9%, so the followers' 1/g_m
rises with temperature even though their sink current follows T. The model's
blocks read 24 to 31% with the diode's own unit (model records). A shift of
3.2 sigma of the follower and comparator offsets (about 5 mV) then moves by
about 1 mV from -40 to 85 C, the largest single line of the budget below.
A reference that falls by about a fifth from -40 to 85 C cancels it, and
fujin_ztc now makes one (below). The step then reads 0.603, 0.607 and 0.605 mV
at tt, 0.493, 0.500 and 0.507 mV at slow and 0.722, 0.713 and 0.712 mV at fast,
within 1.41% of its 27 C value (ztc bench, schematic, by hand, commit 07d575f).
An earlier trial with a PTAT share of about an eighth read -12.4% at slow and
-40 C, but that came from a transient operating point that had not settled in
2 us. Settled, it missed by 0.5 to 0.9% at slow and had only 20 to 37 degrees
of phase margin (attempt records of ccode_step_drift).

**The temperature-stable reference.** fujin_ztc makes I_ZTC = I_PTAT share +
V_BE/R. A diode-connected npn13G2 (xq_diode) with 490 kohm of rppd (6 stripes
of 160 um at 0.5 um) sits on node base. A matched npn13G2 with three emitters
(xq_sense) carries three times the diode's current, and that current, mirrored
1:3, is held against one PTAT unit from vbn, which sets the gate line ctl of
xp_ctl. xp_ctl feeds base with the diode's PTAT current (about 0.12 uA) plus
V_BE/R (about 1.25 uA), and xp_out copies it into the 18-unit diode on vbz.
The emitter ratio sets the PTAT share near a tenth, so the unit current falls
by about a fifth from -40 to 85 C. The first loop, with the sense HBT on the
resistor node and a Miller capacitor across the PMOS, had two high-impedance
nodes and oscillated at every corner we tried. In this one only ctl is a
high-impedance node and a 4.1 pF cap_cmim from ctl to vss is the dominant
pole. The diode's small current raises the impedance at base and with it the
loop gain, so xp_ctl and xp_out have 76 kohm source resistors that halve their
g_m. They are 8 um wide and keep 0.25 V of V_SD against a saturation voltage
of 0.13 V at slow and -40 C. The broken loop shows 66 to 74 degrees of phase
margin at 1.2 to 2.1 MHz at every corner and temperature (AC run in a scratch
deck, by hand, commit 07d575f). With iptat present the loop has no state
without current, because the PTAT unit pulls ctl down.

The ztc bench read (signoff sim, schematic, by hand, commit 07d575f, and the
start-up column again with the loop capacitor to vss as built):

| Corner | ccode step drift at -40 and 85 C | unit current drift at -40 and 85 C | overshoot after a 20 nA step | start-up after a 100 ns supply ramp | unit current at 0.5 V |
|---|---|---|---|---|---|
| tt | 0.75% | 10.5% | 0.02% | 460 ns | 93.9 nA |
| slow | 1.41% | 9.7% | 0.01% | 480 ns | 85.0 nA |
| fast | 1.19% | 11.4% | 0.03% | 435 ns | 104.7 nA |

vbz sits low (0.10 V at fast), so a unit with its drain at 0.5 V runs about
a fifth above the diode's unit. The reference draws 3.9 to 4.7 uA. The PTAT
share follows the area ratio of two HBT instances, which the kit mismatches
by 10% each, and the mismatch runs of the cal bench carry it.

**Start-up of the reference.** With the loop capacitor from ctl to vdd, ctl
rose with the supply and the one PTAT unit had to slew 4.1 pF down before any
current flowed: 2150, 3625 and 1385 ns at tt, slow and fast, longer at slow
than the 2 us that the datasheet asks rst_n to stay low after a power-up (ztc
bench, by hand, commit 07d575f). The capacitor now goes to vss. ctl then starts
near ground, xp_ctl starts fully on with its current held by the 76 kohm
source resistor, and the loop pulls ctl up to its level in 435 to 480 ns at
every corner. The broken loop's AC run reads the same phase margin as before. The
price is that supply ripple above the loop's bandwidth reaches xp_ctl's gate
to source voltage, which the capacitor to vdd had held. The IP's supply is a
quiet analog rail, and the trim current matters only at the decisions and in
the held DC zero.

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
circuit. Both were mended later (cold operating point, below). The channel bench at tt still needs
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

### Third attempt: filtered final trials (not adopted)

This was worked out as a change of the search and the comparator's pins, and
tried by hand only. It does not close (below), so it is not built and it was
not sent to review. The decision_noise row stays unmet with this as its third
recorded attempt, and the offset row carries the noise instead (benches and
measurement, noise in the offset row).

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

Two more points for any later review. The decision_noise row would be read in the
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
`optran`. It skips Newton, gmin and source stepping, starts from an
unpowered circuit and lets it settle after the supplies step on, as at a
power-up, so no junction is ever overdriven. The channel bench settles for
4 us. The cal bench, which runs 51 times, settles for 1 us: the Newton
iteration that follows optran converges from there, and the 4 us took about a
quarter of a cal run's CPU (one sample at fast by hand gave the same code and
offset with both). With the 6 um DAC units of a first cut, 8 of the 16 slow
samples failed their operating point ("timestep too small", the HBT's NaN
again) with 1 us, so the cal bench now settles for 2 us, as the 2 us reset
hold does. With the drawn 4 um units the resp deck's plain operating point at
slow failed the same way (signoff sim, extracted), so the RF decks (resp, law,
tempco) now start with the same optran, for 1 us. The
probe copy and rshunt are gone from both benches. All 16 samples of the cal bench pass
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
the PTAT current are up, and the README and datasheet state it as an
operating condition. The same sample was then run from a power-up with the
reset released 2.03 us after the supplies ramped (by hand from the cal bench's
slow sample 5 deck with the folded extraction, `tran ... uic`, every time
shifted by 1.7 us so the clock and the ADC's track windows keep their phase).
It ends at code 41 with 0.143 mV after calibration and done 0.921 us after the
release, against code 41, 0.134 mV and 0.921 us from the bench's optran start.

A first cut with 6 um by 6 um units held about 35 pF of gates, and on the
former 5 uA diode of 55 units it took 2.29 us at slow (schematic), so the DAC
reference now runs 10 uA into 110 units. The drawn 4 um units hold about
15 pF. A power-up of fujin_core alone (supply, PTAT current and code ramped
over 20 ns, then 6 us, by hand) brings vbp_dac within 0.3 mV of its final
value after these times:

| Extraction | tt | slow | fast |
|---|---|---|---|
| 1 um by 8 um units, 5 uA diode | 1.06 us | 1.15 us | 1.00 us |
| 6 um by 6 um units, 10 uA diode | 1.32 us | 1.61 us | 1.14 us |
| 4 um by 4 um units, 10 uA diode | 0.63 us | 0.78 us | 0.54 us |

That stays well within the 2 us hold, and the extra 5 uA raises the supply
power after calibration from 111.7 to 117.65 uW at tt (cal, tt, CI run of
9e77c51).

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
a seeded trrandom of Gaussian steps that drives a B-source current in
parallel with its node, so the signoff seed of every sample draws its own
noise. A per-device split of the .noise run shows why two groups are enough.
At 10 MHz the comparator gives only 3 to 5% of the preamp output noise, and
R_B alone gave 44 to 50% (both halves) at 1 kohm.

The densities (benches/noise_sources.inc, one pair per corner) come from
.noise of the search state at each corner, referred to each node through its
own AC transfer and rounded up. They were first sized on the first comparator
with R_B of 1 kohm (4.8, 4.2 and 5.2 pA/rtHz at the collectors). With the
cascoded comparator and R_B of 255 ohm the same densities stood 1.33 to 1.48
times over .noise, so they were sized again (noise_injection bench, each
corner, on the folded extraction):

| Corner | Collector, a half | Preamp output, a side | Least ratio to .noise |
|---|---|---|---|
| tt | 4.45 pA/rtHz | 2.7 pA/rtHz | 1.115 |
| slow | 3.8 pA/rtHz | 2.3 pA/rtHz | 1.137 |
| fast | 4.95 pA/rtHz | 3.05 pA/rtHz | 1.106 |

The noise_injection bench holds them to it. It runs .noise of the same
state as the decision_noise bench, computes what the injected sources give at
the preamp output from their densities, AC transfers and the sinc^2 of the
steps, and prints the least ratio of the two from 100 kHz to 100 MHz
(row noise_injection, at least 1). Below 100 kHz the noise barely moves
during the 0.6 us search and is trimmed with the offset. Above 100 MHz the
.noise density is more than 20 dB down. When the comparator or R_B changes,
the bench prints a new ratio at each corner. Multiplying both densities of a
corner by the square root of one over that ratio, and a little more, restores
the row.

The 6 um DAC units run at almost twice the gm/I_D of the former units, so
their current noise into the collectors rose, and the ratio fell to 0.80 at
tt, 0.81 at slow and 0.81 at fast (noise_injection, extracted). Every density
was multiplied by 1.15:

| Corner | Collector, a half | Preamp output, a side | Least ratio to .noise |
|---|---|---|---|
| tt | 5.1 pA/rtHz | 3.1 pA/rtHz | 1.055 |
| slow | 4.35 pA/rtHz | 2.65 pA/rtHz | 1.064 |
| fast | 5.7 pA/rtHz | 3.5 pA/rtHz | 1.067 |

The noise at the decisions fell at the same time, to 0.98 mV at tt, 0.89 mV
at slow and 1.00 mV at fast (decision_noise, extracted, 1.03, 0.95 and
1.04 mV before). We take this to be the larger collector capacitance
narrowing the band, since the density at the collectors rose.

The drawn 4 um units keep these densities. With them the ratio reads 1.33
to 1.37 and the noise at the decisions 1.01 mV at tt, 0.92 mV at slow and
1.03 mV at fast (noise_injection and decision_noise, signoff run of the
merged design by hand, extracted), so the injected density stands about a third
over .noise, which only makes the offset row harder.

The sources stop when done rises, so the offset after trim is the calibrated
output without noise, and the output's noise stays with the output noise row.
They start with the reset release, since no decision comes earlier, and the
steps sit 0.5 ns off the bench's edges. At first the steps fell on the same
time points as the clock edges, and sample 14 at tt stopped with "timestep
too small" at a rising edge (750 ns).

The steps were 1 ns at first. On the folded extraction one cal sample at fast
took 156 s of CPU with 1 ns steps from the start of the run, 102 s with 2 ns
steps from the reset release and 84 s with no noise (by hand, sample 1). The
steps are now 2 ns. Their sinc^2 is 0.88 at 100 MHz, which the ratio above
counts, and the decisions' own bandwidth is near 40 MHz.

On the first comparator, with 1 ns steps, 10 of the 16 codes at tt and 9 at
slow moved by one LSB (cal, 16 samples, schematic), and the worst offsets
rose, still inside the 2 mV row:

| Corner | Without noise | With noise |
|---|---|---|
| tt | 0.77 mV | 1.63 mV |
| slow | 0.65 mV | 1.41 mV |
| fast | 0.71 mV | 1.77 mV |

With the cascoded comparator, R_B of 255 ohm and the densities above, the
fast corner's 16 samples on the folded extraction gave 1.14 mV at worst (by
hand, 1 ns steps at the first sizing). The README gives the CI run's figures.

**Preamp tail after pre_en.** The tail's gate nb slews down from vdd when
pre_en rises, 150 ns before the first strobe. The cal bench now prints the
time left before that strobe once nb has come within 0.5 mV of the level it
holds before done (about 1% of the tail current), as row comparator_tail. A
first version watched the preamp output common mode instead, and read only
1.3 to 1.6 ns of margin at every corner: a 2 ns noise step and the ADC's track
edge just before the strobe kicked it out of its 1% band long after the tail
had settled (it was within 0.56% 100 ns after pre_en at slow). On nb the
margin is 106, 85 and 120 ns at tt, slow and fast (cal without samples, folded
extraction).

**Mismatch draws on the extraction.** The extracted netlist lists its
devices in another order than the schematic, so the same seed draws other
errors for each HBT and MOS. On the schematic the worst offset before trim
over the 16 seeds was 24.5 mV at tt, and on the extraction 11.5 mV (cal, 16
samples, CI run). The codes on the extraction spread from 21 to 41, a sigma
near 7 mV at the collectors, against the plan's 8.8 mV for the pair alone,
so we read this as another draw and not a lost mismatch. The kit's npn13G2
draws its area error inside the subcircuit, once for each instance, on either
netlist.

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

**Fitted levels.** The resp, law and tempco benches (and core_resp and the
model's core run, which include resp.sp) no longer wait for a level to
settle. fujin/measure.py averages the output over one RF period, leaves out
the first nanosecond after each step, and fits a constant plus one, two or
three exponentials to the rest of the level by least squares. The time
constants come from a grid and then a simplex on their logs, and the
amplitudes are solved linearly for each try. We keep the fewest terms whose
residual is within twice the best, among fits whose time constants are at
least 1.2 times apart and at most half the fit window, and the constant is
the level's settled value. The 0 W reference is read as before, as the mean
of its last fifth, and must settle in its first 80%. A powered level fails
when any of these checks fails:

| Check | Limit |
|---|---|
| Residual, rms | 0.1% of the change from the reference, plus 1 uV |
| Each amplitude | 10 times the change |
| Each time constant whose amplitude is over 0.1% of the change | half the fit window |
| Final value of the same fit over the first 80% of the window, from the same time constants | within 0.3% of the change (0.013 dB) |

On the resp bench at tt the approach has two terms, 1.1 and 3.3 ns, and at
slow 0.9 and 3.7 ns (fits of the 24 ns levels cut to 12 ns, extracted). The
law bench's top two levels carry a third term near 5 to 6 ns, slower at slow,
as the base-collector junction nears forward bias. Two exponentials over 8 ns
of the -12 dBm level at tt read 0.04 dB under its 28 ns level and still pass
every check, while three terms over 15 ns read 0.003 dB over. Over 12 ns the
-14.5 dBm level at tt fails the 80% check. The lengths therefore come from
fits of the long runs cut short at every corner (by hand), not from the checks
alone. They are 12 ns for resp and tempco, 12 ns for the first three law
levels and 20 and 24 ns for the top two (16 ns each until the 4 um DAC units
loaded the collectors, see below). Each deck takes its lengths as parameters
(`level`, and `level4` and `level5` in law.sp), so the long levels still run
by hand, for example `signoff sim signoff/fujin.toml law --corner slow --at
level=24e-9 --at level4=26e-9 --at level5=28e-9`. Such a run prints the fit
over its long levels, and `python3 -m fujin.measure law --period 10.638e-12
--mean --dir FOLDER` reads its deck's folder as before. `make levels` runs
every one of these benches at each corner with the long and the short levels
and writes doc/level_comparison.md. With the former DAC every figure was
within 0.0085 dB of its long run.

The 4 um DAC units load the collectors by about a quarter more, and the
comparison was run again on them. The 24 ns levels of the former measure no
longer settle at slow: resp read 1774.9 V/W from the last fifth of its 24 ns
level and 1800.0 V/W from a 48 ns level, where the 12 ns fit reads 1799.3
(resp, slow, extracted, signoff sim). So the long runs of `make levels` are
now 48 ns at every level. Against them the law bench's 16 ns top levels read
the deviation 0.025 dB low at slow, because the fit of the -12 dBm level over
16 ns falls 0.026 dB short of the 48 ns level. The top two levels are now 20
and 24 ns, and every figure of doc/level_comparison.md is within 0.0099 dB of
its 48 ns run.

**The top level at slow with the falling reference.** On commit a91e8f4 the
law bench's -12 dBm level at slow failed the 80% check: the final value moved
by 390 uV between the fits over the first 80% and the whole 24 ns window,
against the 375 uV that 0.3% of its change allows. The approach still rose
by 0.22 mV in the last nanosecond of the level (law, slow, the six-core run
and the two-core CI run of a91e8f4 read the same). The top level is now
32 ns. With it the deviation reads 0.191, 0.329 and 0.139 dB at tt, slow
and fast and every fit check passes (`signoff sim signoff/fujin.toml law
--at level5=32e-9`, by hand, commit a91e8f4; 0.326 dB with 28 ns at slow). We
have not yet found which part of the new reference slows the approach, and
`make levels` was not run again on it (level_comparison).

The checks only see what the window shows. A term much slower than the fit
window looks like part of the constant: on a synthetic approach with a tenth
of the step on a 10 ns term and a 9 ns level, the fit reads 2.0% low (0.09 dB)
and passes every check, and with a 25 ns term it reads 5.5% low. A fifth of
the step on the 10 ns term fails the residual check. So `make levels` has to
be run again whenever the core, the buffer or a bench's load changes.

The channel bench keeps its 80 ns level and the mean of its last fifth
(`--mean` in its post line). Its approach adds the follower into the ADC's
1 pF and the comparator's pair to the collector, at least four terms with the
slowest near 12 ns at slow. Fits of one to three exponentials, and of double
poles, over windows of 24 to 60 ns read from 0.12 dB under to 0.09 dB over the
80 ns level, changing with the window, and where every check passed they still
read 0.04 to 0.05 dB over at slow (channel, each corner, fits of the 80 ns
level cut short, by hand). The 80 ns level itself has not quite settled at
slow. The mean of its last 5 ns is 0.0047 dB above that of the 5 ns before
(0.0019 dB at tt and 0.0012 dB at fast), which with a 12 ns term puts the
final value some 0.01 to 0.02 dB above today's figure, about as much as a
shorter level may move it.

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

These runs were made on the first comparator, with R_B of 1 kohm and R_T of
20 um. Every block works at every crossing, and the calibration ends at code
32 with no mismatch, as it should. The supply power after calibration is
96.5 uW, 119.4 uW, 76.5 uW and 147.7 uW in the same order; the power row
holds at tt only.

The comparator bench was run again at the four crossings with the cascoded
comparator (by hand, schematic):

| Crossing | Wrong decisions | Hold margin | Settling error | Overshoot |
|---|---|---|---|---|
| ss, -40 C, 1.32 V | 0 | 36.3 ns | 0.0078 LSB | 0.83% |
| ff, 85 C, 1.08 V | 0 | 27.9 ns | 0.0103 LSB | 0.81% |
| ss MOS, bcs passives and HBT | 0 | 29.7 ns | 0.0018 LSB | 0.64% |
| ff MOS, wcs passives and HBT | 0 | 31.6 ns | 0.0028 LSB | 0.71% |

The settling error at the fast corner with a 1.08 V supply was just over the
0.01 LSB of comparator_settling. The preamp's output pole is slowest there,
with the least tail headroom. The neutralisation went from 26 fF (4.1 um
square) to 27 fF (4.2 um), and the comparator bench then reads as below (by
hand, schematic). 25 fF gave 0.0115 LSB at the fast, 1.08 V crossing.

| Condition | Settling error | Overshoot | Hold margin |
|---|---|---|---|
| tt | 0.0035 LSB | 0.88% | 32.6 ns |
| slow | 0.0081 LSB | 0.84% | 30.5 ns |
| fast | 0.0040 LSB | 0.91% | 31.9 ns |
| ss, -40 C, 1.32 V | 0.0091 LSB | 0.86% | 36.3 ns |
| ff, 85 C, 1.08 V | 0.0091 LSB | 0.83% | 27.9 ns |
| ss MOS, bcs passives and HBT | 0.0011 LSB | 0.66% | 29.7 ns |
| ff MOS, wcs passives and HBT | 0.0004 LSB | 0.74% | 31.6 ns |

## Model

**Junction share of the base swing.** The model first read up to 0.43 dB
high at slow. The junction sees only 0.96 to 0.99 of the base swing behind
r_b and r_e, and ngspice hides the VBIC inner nodes, so a 1 ns transient of
one npn13G2 unit now measures that share at each corner. The model then
agrees with the extracted core within 0.11 dB at every corner (model bench,
commit adb7801).

**Operating point after a code change.** In the model's mismatch runs a
fresh operating point at code 011111 failed for seed 15 at fast ("timestep
too small"). The MSB step is now a 60 ns transient from the converged mid
code instead.

**Offset budget against the model.** The budget lines of the plan do not all
hold: the follower part of the replica offset is 1.2 to 1.36 mV sigma (0.5 mV
planned) and the decision noise 0.95 to 1.04 mV (0.41 mV). The MSB step
error was 0.35 to 0.40 mV at 3.2 sigma with the 1 um unit (model bench, seeds
1 to 16, commit adb7801), and is 0.32 to 0.37 mV with the 4 um unit (DC runs
of fujin_dac, 200 seeds a corner, section Trim DAC), still over its 0.26 mV. The
plain sum of the lines was 2.5 to 2.8 mV and falls by 0.10 to 0.19 mV with
it, so it still exceeds 2 mV on the follower and noise lines.
The budget is a worst-case sum, though, and 20000 model draws a corner with
every term drawn at once all stay within the 2 mV of the offset row (largest
1.94 mV, model records). The cal bench's 48 transistor-level samples agree,
with 1.01 mV at worst.

## Records for the datasheet

These were run once by hand on the extracted core (folded) with the other
blocks as schematics, through benches/records.toml, a configuration outside
signoff/ that CI does not run.

**Overdrive.** benches/overdrive.sp drives fujin_core and fujin_buffer into
the tracking ADC with -22 dBm, then -6 dBm for 100 ns, then -22 dBm again
(`signoff sim benches/records.toml overdrive --corner tt`). At -6 dBm the
output change is 425 mV, against 8.04 mV at -22 dBm. The RF collector falls
to 0.497 V, its base-collector junction is forward biased by at most 0.219 V,
and the follower sink keeps at least 0.215 V. Once the RF drops back, the
output is within 1% of its -22 dBm level after 78 ns. The deck's first 24 ns
at -22 dBm are too short to settle into the ADC's load (6.83 mV at their end,
still rising), so the recovery is judged against the level at the end, which
is flat from 190 to 226 ns.

**ADC phase.** The cal bench was run with the ADC's track start at 0, 25, 50,
75 and 97 ns into the clock period (`signoff sim benches/records.toml cal
--corner tt --at track_start=0,2.5e-8,5e-8,7.5e-8,9.7e-8 --samples 2`), which
moves both of the ADC's switching edges across a whole clock period during
the search. The final code is the same at every phase: 31 without mismatch,
36 for sample 1 and 37 for sample 2. The offset read at 1580 to 1595 ns stays
between 0.55 and 0.91 mV. It moves a little with the phase, because for the
75 ns start the ADC already holds during that window.

**Calibration after a temperature move, with the constant trim.** The cal
bench reads the move itself (row temperature_move). A by-hand run of 64
mismatch samples at every corner with the falling reference (`signoff sim
signoff/fujin.toml cal --samples 64`, commits d1c899e to a91e8f4, extracted
core, the other blocks as schematics) read:

| Corner | samples read | offset after calibration, largest | calibrated at -40 C, read at 85 C: largest, rms | calibrated at 85 C, read at -40 C: largest, rms | ccode |
|---|---|---|---|---|---|
| tt | 64 of 64 | 1.32 mV | 2.44 mV, 0.72 mV | 1.78 mV, 0.54 mV | 4 to 10 |
| slow | 62 of 64 | 1.12 mV | 1.82 mV, 0.83 mV | 1.65 mV, 0.59 mV | 3 to 10 |
| fast | 63 of 64 | 1.31 mV | 1.83 mV, 0.69 mV | 1.23 mV, 0.52 mV | 4 to 10 |

The run went on while the bench was mended, so its samples differ in how
they ran. The tt samples and the first 53 at slow searched with steps of up
to 10 ns (commit d1c899e). Two of those slow searches, samples 8 and 35,
failed on the co-simulation's time reversal (section Logic and
co-simulation), and both were run again with 2 ns steps, sample 8 in a
signoff sim of samples 1 to 8 and sample 35 by hand through the same command.
The tt samples 1 to 16 were run again with 2 ns steps too, and read the same
1.78 mV at their worst. At fast, samples 13 and 31 lost their powered-up start
at -40 C and were run again by hand with the retry of 5 ns steps (commit
a91e8f4). Three samples stay lost: slow 27 and 31 and fast 60 stopped with
"timestep too small" once the self-heating node of the core's HBT x334 (the
replica half's, on col_ref) turned NaN, 13 to 18 ns after a strobe (listed
as hbt_self_heating_nan). Slow sample 31's cal deck ran cleanly with reltol
1e-4 (by hand), which the bench does not do yet.

One sample of 189 read over 2 mV, tt sample 58 at 2.44 mV after the
cold-to-hot move. Its raw offset is 14.6 mV, and its searches ended at code
16 at -40 C and 18 at 85 C. A collector offset that followed T would have
kept the same code, so this one has a part that stays constant with
temperature, about 5 LSB of the 16 at -40 C by those two codes. The PTAT
trim nulls that part at the calibration temperature and returns 0.536 of it
at 85 C, and the constant trim can't see it, because the gates are tied
during its phase and it sees only the follower and comparator offsets. Fast
sample 46 of the earlier run (2.77 mV) had the same signature, codes two
apart and a raw offset of 15 mV. It is listed as temperature_move_samples.

With the reference that held its current flat (commit bfd7304, the same
command) the run read 1.94, 2.13 and 2.77 mV at their worst after the
cold-to-hot move and 1.28 mV after the other, with rms values of 0.84, 0.76
and 0.74 mV cold to hot, and two samples of 191 over 2 mV. Its tt sample 43
stopped at the same HBT x334, at 916 ns. The held read of a sample at its
calibration temperature gave the cal run's offset back within 0.03 mV (slow
sample 2, -0.639 mV against -0.611 mV at the ADC's track end), so every run
of a sample has the same mismatch draws.

**Calibration after a temperature move, with the former PTAT trim alone.**
The cal bench ran at the typical process and supply at -40 C and at 85 C on seeds 1 to 16
(`signoff sim benches/records.toml cal --corner tt --at temp=-40 --samples 16`,
and the same at 85 C, commit 0a310e7). A script of that time then held each sample's
code in the other temperature's deck of the same seed, with the logic's
outputs replaced by fixed levels and done high, and read the output at the
ADC's track end. Read at the temperature it was calibrated at, a held code
gives the cal bench's own offset back to 0.01 mV.

| Sample | code at -40 C | offset at -40 C | read at 85 C | code at 85 C | offset at 85 C | read at -40 C |
|---|---|---|---|---|---|---|
| 1 | 36 | 0.338 | -1.075 | 36 | 1.084 | -0.336 |
| 2 | 37 | 0.443 | +0.680 | 37 | 0.670 | +0.444 |
| 3 | 31 | 0.086 | -0.032 | 31 | 0.032 | +0.086 |
| 4 | 38 | 0.135 | -0.194 | 38 | 0.208 | -0.132 |
| 5 | 41 | 0.048 | -0.118 | 41 | 0.140 | -0.042 |
| 6 | 21 | 0.241 | -1.911 | 22 | 0.682 | +0.526 |
| 7 | 27 | 0.200 | +0.304 | 27 | 0.312 | +0.198 |
| 8 | 21 | 0.206 | +0.265 | 21 | 0.290 | +0.199 |
| 9 | 30 | 0.308 | +1.168 | 29 | 0.043 | -1.099 |
| 10 | 27 | 0.018 | -0.047 | 27 | 0.035 | +0.015 |
| 11 | 21 | 0.086 | -0.110 | 21 | 0.087 | +0.080 |
| 12 | 39 | 0.081 | +0.555 | 39 | 0.540 | +0.085 |
| 13 | 32 | 0.200 | +0.296 | 32 | 0.295 | +0.200 |
| 14 | 29 | 0.644 | -0.228 | 29 | 0.221 | -0.646 |
| 15 | 30 | 0.268 | -0.519 | 30 | 0.514 | -0.269 |
| 16 | 32 | 0.001 | +0.122 | 32 | 0.122 | -0.001 |

Calibrated at -40 C and read at 85 C, the worst offset is 1.91 mV (sample 6)
and the rms is 0.69 mV. The other way round the worst is 1.10 mV and the rms
0.39 mV. Both stay within the 2 mV of the offset row on these 16 seeds, with
little margin for the first. Only moves across the whole range were run, so
the datasheet asks for a new calibration after a large temperature change.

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

**Time reversal with long steps.** With the cal bench's searches allowed
steps of up to 10 ns, the search of slow sample 8 at 85 C printed "time
reversal (5.50152e-07->5.501064159e-07) in Icarus Shim VPI!" at the rise of
tie: ngspice rejected a long step after the co-simulation had already been
advanced to its end. The run read the same codes as with 2 ns, but an error
line fails the run, and rightly, since the logic may have seen a wrong input.
The searches keep steps of at most 2 ns, which ran the same deck cleanly (by
hand, commit d1c899e with the step changed).

**Power-up start at -40 C.** With the new reference, fast sample 13's search
at -40 C lost its powered-up start: an HBT's self-heating node turned NaN
inside optran's 10 ns steps and the transient operating point failed, the
fault review C5 saw. The same deck ran with 5 ns steps and with a plain
operating point, both to code 23 and ccode 6 (by hand, commit 605252c). The cal
bench now runs a deck whose power-up start failed once more with 5 ns steps,
keeping the first log, and fails if that fails too. Every other deck keeps its
10 ns start, so runs that passed before read the same.

**Reset length.** fujin_sar needs rst_n low over at least three rising clock
edges, two for the reset synchroniser and one for the register. The reset
test (benches/logic/fujin_sar_reset_tb.sv) holds exactly three and finds
every output known after them. The 2 us hold after a power-up covers it many
times over.

**Calibration enable.** cal_en passes a two-flop synchroniser and is used
only while done is low. If it is low at the reset release, or falls before
the last decision, the search is abandoned. The code returns to 100000
(mid-scale, no trim) on the edge where the register first sees the low level,
and done rises one edge later, as it does after the last decision of a full
search. A fall before rising edge k after the release reaches the register on
edge k + 2. While a trial bit is left (k up to 7) the search stops there and
done rises on edge k + 3, or on edge 4 if cal_en was already low at the
release. A later fall is not seen before done and the full result is kept.
Once done is high the register clock is gated and cal_en is ignored until the
next reset. The RTL used to pause the search instead, which left done low, the
output gates open, the half unit in col_rf and the preamp on indefinitely,
with a partial code in the DAC.

We return to the reset code rather than keep the partial code because a
partial code is neither a trim nor a known value. The abandoned search then
ends like a full one. The code never moves while done is high and done never
rises on an edge that changes the code, so a controller that latches the code
on done is safe. done means that the code is frozen, the outputs are
connected and the comparator is off. The code is a calibration result only if
cal_en stayed high from the reset release until done.

With the constant trim the search takes ten decisions, four on ccode while
tie is high and six on code, so done comes on the fourteenth rising edge
after the release. The latest abandon is on edge 13, and its done is on edge
14 as well. The delay then depends only on the release phase:

| Release | done after the release |
|---|---|
| 20 ns before a rising edge, as in the whole-channel benches | 1320 ns |
| 0.5 ns after a rising edge | 1399.5 ns |

A release inside the synchroniser's setup window just before an edge may be
seen one edge later, which gives the same 1.4 us.

The logic bench has a case for a fall before every rising edge from 0 to 14,
so in both phases, and it releases the reset at 14 phases of the clock with
cal_en high, low, falling in the ccode phase and falling in the code phase.
Each case checks the done edge, both codes, tie high at exactly the first four
strobes, pre_en and strobe low after done, the strobe count, the codes held
while cal_en toggles, and done within 1.5 us of the release. Its latest done
is 1399.5 ns, for the release 0.5 ns after a rising edge (logic bench, typical
figures). The reset test runs four channels from power-up (cal_en high, low,
falling in phase 1 and in phase 2) and finds no unknown output, and the
co-simulation tests run cal_en low through the release and falling in each
phase. The figures of the earlier search of six decisions were 920 ns and
999.5 ns.

The cal bench at tt was also run by hand with cal_en held at 0 (schematic,
samples off). done rose 0.320 us after the release with the code at 100000,
pre_en was high only from edge 2 to edge 4, no strobe came, and the outputs
settled at the sense nodes' 0.641 V. The supply power after done was 112.0 uW
against 145.0 uW with the earlier RTL, where done never rose. With cal_en high
the run gives the same figures with either RTL (done 0.920 us, code 31).

**Icarus and $isunknown.** In Icarus 13, `if ($isunknown(v))` takes its
branch even when `$isunknown` returns 0. The benches test `(^v) === 1'bx` or
compare each bit with `!==` instead.

## Logic flow

**Density of the routed logic.** The stock ORFS fill puts no Activ or Metal1
on the routed logic, and it left Metal2 to Metal5 at 14 to 22% against the
35% global minimum of the flow's own DRC deck (12 markers on the 117.8 um
block). The flow therefore runs the kit's fill on a copy of the final GDS.
The kit fills only inside an EdgeSeal ring, so flow/seal_frame.py draws a
1 um frame round the block for the fill and removes it again. With the stock
floorplan that still left 4 markers on Metal2 to Metal5, because the power
ring's via stacks and the pin wires leave little room for fill. The block now
runs at 10% utilization with a 60 um margin (237.1 um square), which gives
Activ 43.0% and Metal1 to Metal5 between 37.7% and 43.6% with no markers
(flow bench, commit a1651f5). A lower utilization alone or a wider margin
alone each left one marker on Metal3. The filled GDS is 6_filled.gds, and
6_final.gds stays unfilled.

**Logic power after calibration.** The routed logic draws 7.9 uW at slow and
12.1 uW at fast with the register clock gated (flow bench, commit a1651f5).
The gate stops only the search register. The free clock still drives the four
synchroniser flops and the clock tree, which holds 9 delay buffers that CTS
put in to balance the ungated branch against the gate's delay.
`-delay_buffer_derate 0` did not remove them.

**Code timing.** The routed code outputs change 1.35 ns after the clock at
slow and 0.56 ns at fast, where the co-simulation assumes about 0.25 ns (the
Icarus bridge delays and buf_1). The settling margin at fast is therefore
slightly smaller than the crossing runs show.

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
bench is the longest run.

With the drawn core, every bench that includes fujin_core simulates its
extraction. Magic's netlist costs about three times the schematic's CPU a
step (177 PMOS and 42 NMOS drawn one by one), and the folded netlist about as
much as the schematic (section Drawn core). The extracted collector
settles more slowly, so the RF levels are longer than on the schematic. CPU a
run, single-threaded, from single runs by hand on a shared machine and the
process times of the CI run below:

| Bench | Runs | RF a run | CPU a run, about |
|---|---|---|---|
| channel | 3 | 80 ns, step from the error control | 31 to 35 min (CI run of 51eacec) |
| law | 3 | 126 ns at 0.5 ps | 20 to 22 min |
| tempco | 3 | twice 24 ns at 0.5 ps | 10 min |
| resp | 3 | 24 ns at 0.5 ps | 5 min |
| dac (core.toml), in place of core_resp | 3 | none | a few seconds |
| cal | 3 plain and 48 mismatch | none | 1.2 to 1.8 min with its noise sources (1.8 on 8 busy cores, signoff sim of all 51) |
| noise, decision_noise, noise_injection, comparator | 3 each | none | under 1 min |

A cal run at fast on the folded extraction took 156 s of CPU with the first
noise sources (1 ns steps from the start), 102 s with 2 ns steps from the
reset release, and about 75 s once its print step went from 0.1 ns to 1 ns
and its settling before the operating point from 4 us to 1 us (each by hand,
sample 1, the same code and offset). The print step matters because the
logic's bridge events place time points on it.

That is about 300 CPU-minutes for a whole `.ci/run`, twice the 150 that a CI
machine with 2 cores can spend, and it is listed as pending (ci_cpu_time). The
README gives the CPU time of the CI run. signoff starts the benches in the
order of the rows, so the three channel runs start only after most of the cal
runs, and a run on 8 cores takes about an hour of wall time.

**Where a channel step goes.** ngspice's own accounting of the channel bench
at tt (by hand, folded extraction) gives 3.5 ms a Newton iteration and 3.6
iterations a time point while the RF is on, with about 0.53 ps steps. Device
evaluation takes 2.5 ms of each iteration and the matrix factor 0.9 ms. The
RF level costs 23 s of CPU a nanosecond, so its 80 ns make 31 of the bench's
33 minutes.

**Attempts on the CPU time.** Three changes were tried, each on its own run:

| Attempt | Run | CPU | Result |
|---|---|---|---|
| KLU in place of the default sparse solver (`options = "klu"`) | channel at tt to 3 ns of RF, by hand | 115 s to 90 s | same waveform to 0.1 uV, kept; the resp bench at tt stays at 288 s |
| 1 ps step, default truncation tolerance | resp at tt, signoff sim | 288 s, no change | the error control still takes about 0.5 ps |
| 1 ps step with trtol 40 | resp at tt, signoff sim | 288 s to 112 s | 1230.7 V/W against 1263.7 V/W (2.6% low), rejected |

KLU in signoff's [spice] options reached every deck, and ngspice's .noise
can't run with it: the noise benches failed at once in the CI run of
8aad804. The transient decks now include benches/klu.inc, and the noise
decks leave it out.

A shorter channel level does not fit either, since the channel at slow
settles in 55.8 ns of its 80 ns (CI run of 51eacec) and the measure needs the
last 20% settled. Folding each HBT half into one instance with m would save
about a quarter of a core step, but the kit draws one area error an instance,
so the cal bench's mismatch would be wrong. The figure therefore stays listed
with its best value.

**CPU time varies from run to run.** The CPU figures above were taken on a
machine shared with other runs. Five later CI runs in fresh clones, on code
that differs only in the decision noise row's records, the pending list's
text, the docs and where the decks take their KLU option from, read:

| Run | Beside it | .ci/run CPU | Wall time |
|---|---|---|---|
| CI run of 75e20b1 | a second full `signoff run` of signoff/fujin.toml, on the same 8 cores (load near 16) | 167.3 CPU-minutes | 45 min |
| CI run of ac2d90c | nothing | 143.3 CPU-minutes (143.2 from the kernel's CPU accounting of a control group holding the run) | 24.4 min |
| CI run of 1dc465b | nothing | 157.6 CPU-minutes | 28.7 min |
| CI run of 81c1190 | nothing | 167.5 CPU-minutes | 28.3 min |
| CI run of 554c135 | nothing | 106.1 CPU-minutes | 18.7 min |

All five gave the same values.csv, and every transient deck used KLU in each. The same work costs about a sixth more
CPU when two runs share the cores: the resp bench at tt alone took 127.5 s,
against 158 s a corner on average when every bench ran at once (signoff sim,
commit 75e20b1). Even alone, four runs of the same work range from 106.1 to
167.5 CPU-minutes, and short steps such as drc moved with them (5 s to 10 s),
so the spread is the machine and not the benches. Split by bench from that loaded
run, in CPU-minutes over the three corners: channel 41.5, law 36.5, cal 35.5
(51 runs), tempco 14.3, model 10.8, resp 7.9, core_resp 7.9, comparator 2.0,
flow 2.0, logic 1.1, and the three noise benches about 0.5 together. So the
budget of 150 CPU-minutes is met in two runs and missed in two, and it
stays listed with its best figure, 106.1, as not held. Holding it on the
slowest of these runs needs about a tenth off, and with a margin about a fifth, which the RF levels can't give without shortening what
the settled measure reads (the resp bench settles in 13.8 to 16.6 ns of its
24 ns level, and the measure averages the last fifth). The earlier figures,
293.7 CPU-minutes (CI run of 51eacec, before KLU, on a machine shared with
other runs) and 256.3 (CI run of 8aad804, with KLU in every deck and the
three noise benches failing at once), are not comparable with these.

**CPU after the fitted levels.** Each RF bench was run at tt, slow and fast
with its long levels and with its short ones, four runs at a time beside other
work on the machine. The table gives the user plus system time of `signoff sim`
with its ngspice and measure, in CPU-minutes over the three corners. The long
runs are those of doc/level_comparison.md, and core_resp ran with `--at
level=24e-9`. The channel ran twice with the same 80 ns level.

| Bench | RF levels before | RF levels after | Before | After |
|---|---|---|---|---|
| resp | 24 ns | 12 ns | 6.6 | 3.7 |
| core_resp (core.toml) | 24 ns | 12 ns | 7.3 | 4.1 |
| tempco | twice 24 ns | twice 12 ns | 13.7 | 7.2 |
| law | 24, 24, 24, 26 and 28 ns | 12, 12, 12, 16 and 16 ns | 34.6 | 19.3 |
| channel | 80 ns | 80 ns | 43.4 | 47.7 |
| model | 24 ns (core run) | 12 ns (core run) | not run | 7.8 |
| all but the model | | | 105.6 | 81.9 |

The two channel runs show the spread of the machine, 10% for the same work.
Without the channel, the four benches that changed take 34.3 CPU-minutes
against 62.2, 45% less, and the model's core run saves about as much as a resp
run. The whole CI therefore falls by about 30 CPU-minutes, not by half,
because the channel's 80 ns level stays (section Benches and measurement).

**CPU ledger.** The table gives CPU-minutes by bench over the three corners.
The first column is the sum of run times by bench that a review of commit
0a310e7 read from a CI run beside other runs (224 CPU-minutes in all). The
second comes from the clean-clone CI run of 9e77c51, confined to two cores
(`taskset -c 0,1 bash .ci/run`, HOME empty), as the time from each run's
deck to its last output, one run a core. Two further simulations shared the
machine's other cores during that run.

| Bench | Runs | 0a310e7, beside other runs | 9e77c51, two cores | What changed |
|---|---|---|---|---|
| channel | 3 | 72 | 35.4 | nothing; its 80 ns level stays |
| cal | 51 | 50 | 19.6 | reltol 1e-3 in place of 1e-4 |
| law | 3 | 52 | 21.8 | fitted levels of 12 to 24 ns in place of 24 to 28 ns |
| tempco | 3 | 24 | 6.1 | fitted levels of 12 ns in place of 24 ns |
| model | 3 | 15 | 6.3 | its core run follows resp |
| resp | 3 | 11 | 3.3 | fitted level of 12 ns in place of 24 ns |
| core_resp (core.toml) | 3 | about 10 | | replaced by the dac bench, 0.3 |
| comparator, logic, flow, noise benches | | about 6 | 4.2 | nothing |
| planted faults, drc, lvs, pex, pytest, set-up | | | about 5 | nothing |
| whole .ci/run | | 224 (199.6 on two cores) | 101.5 | |

That run took 52.2 minutes of wall time against 102.8 for the same CI of
0a310e7 on two cores. The run of ff028aa before it, with the law bench's
former 16 ns top levels, took 104.8 CPU-minutes and 53.6 minutes. The cal bench's tolerance was checked on its 16 samples
at slow before it was changed: every sample kept its code, the offsets moved
by less than 0.1 uV, the offsets before trim by up to 15 uV and the tail
margin by 0.4 ns, and the runs took 925 s instead of 1411 s of wall time
beside other work (cal, slow, 16 samples, extracted, commit 0a310e7 and the
same with reltol 1e-3).

The later steps bring rows of their own, and each has a line here so that the
two-core run stays within 75 minutes (about 145 CPU-minutes):

| Planned | Expected cost | Reason |
|---|---|---|
| temperature_move, 16 samples at every corner, both moves in one run a sample | at most 30 CPU-minutes | 48 runs of two searches and two reads each; a cal run costs 23.5 s today |
| the first trim phase of at most four decisions in the cal and channel benches | about 8 CPU-minutes | four more clock periods in 54 runs of about 1.6 us |
| the feed inductance in the RF rows | about 8 CPU-minutes | a few inductors in each RF run, about a tenth more on resp, law, tempco, channel and the model |
| ztc_drift, ztc_stability, ztc_startup (the ztc bench, every corner) | under 0.2 CPU-minutes | three operating points and a 12 us transient of the reference alone, 2 to 3 s a corner |

The temperature_move line is the tight one: a bench that ran the whole
channel twice a sample, as the cal bench does once, would take about 40
CPU-minutes.

**The constant trim and the temperature move, as built.** Before building
them we timed the pieces by hand at tt on a machine shared with three other
simulations. A search of the whole channel with the constant trim costs about
38 s (5040 time points at 7.5 ms), against 24 s for the former cal run of
1.6 us, because the channel now carries the reference, the trim units, their
switches and drivers (about a fifth more devices a step) and four more clock
periods. The same former cal deck took 33 s on the loaded machine, so the CI
run on two cores should read about 0.72 of these figures. Three ways to a
cheaper search were tried on the search at tt and gave nothing: trapezoidal
integration (42 s), trtol 30 (50 s) and bypass (44 s). The edges of the
clock and of the strobe take about 60 time points each and are the floor.

So the temperature move is read inside the cal bench, which becomes a command
bench (fujin/calibration.py). At slow the cal run is already the search at
-40 C and at fast the search at 85 C, so a sample there needs one more search
and one read, and at tt two searches. The seeded noise is injected only in a
window from 40 ns before each strobe to 4 ns after it, which halves the time
points of the noise. The lines of the ledger become:

| Row | Expected cost, CI on two cores | Reason |
|---|---|---|
| cal with the temperature move, 16 samples and the plain run at every corner | about 57 CPU-minutes (19.6 before) | 51 cal runs of 2 us at about 28 s, 68 searches at about 27 s, 51 reads of two operating points at about 3 s |

That fits the two planned lines together (19.6 + 8 + 30 = 57.6 CPU-minutes),
and the whole CI comes to about 143 CPU-minutes.

**The two-core run of this step.** The CI run of 851bf72 in a fresh clone
(HOME empty, `taskset -c 0,1 bash .ci/run`) had not finished after 89 minutes,
when this was written. As the time from each run's deck to its last output,
one run a core:

| Bench | Runs | 851bf72, two cores | 9e77c51, two cores |
|---|---|---|---|
| cal, with the temperature move | 51 | 88.5 | 19.6 (without it) |
| law | 3 | 37.2 | 21.8 |
| resp | 3 | 6.2 | 3.3 |
| dac (core.toml) | 3 | 0.5 | 0.3 |

The resp and law decks did not change, yet took 1.9 and 1.7 times as long.
Most of that is the machine, which ran slower than in the run of 9e77c51, and
about 27% is the reference, the trim units and their drivers that every deck
with the buffer now carries (resp at tt took 115 s of CPU on the deck of
9e77c51 and 146 s on that of 7a69799, each alone on the machine, by hand) (the model records ran on four
other cores for the first eight minutes, and nothing after that). Scaled by
that factor, the cal bench took about 49 of the earlier run's CPU-minutes,
within its 57.6 planned, but the measured figures are what count and the run
is listed as open (ci_time). A cal sample at tt now runs the cal deck and two
searches of the whole channel, about 2 core-minutes here.

**The two-core run of a91e8f4.** The next clean-clone CI run (HOME empty,
`taskset -c 0,1 bash .ci/run`) shared the machine, first with the 64-sample
cal run on the other six cores and then with a `signoff run -j 6` of the same
commit, so its times read high. Per bench, as above:

| Bench | Runs | a91e8f4, two cores, machine shared | 851bf72, two cores |
|---|---|---|---|
| cal, with the temperature move | 51 | 155.2 | 88.5 |
| law | 3 | 52.2 | 37.2 |
| resp | 3 | 13.2 | 6.2 |

It passed pytest (241 tests in 3.4 minutes) and signoff/core.toml, and it read
the same failed fit of the law bench at slow as the six-core run (section
Benches and measurement), so it could not pass: it ended with SIGNOFF FAIL
fujin after 174.8 minutes of wall time and printed 338.4 CPU-minutes, with
channel 77, model 14, tempco 11 and the other benches under 3 core-minutes
each. The ledger's planned lines are exceeded by every RF bench, not only by
cal, and ci_time records three attempts.

**The eight-core run of 3c44f23.** The clean-clone CI run of 3c44f23 (HOME
empty, not confined, nothing else on the machine) passed with SIGNOFF OPEN
fujin on decision_noise alone, exit 0 after 56 minutes, and printed 322.9
CPU-minutes. By bench, as above, in core-minutes: cal 119, channel 80, law
54, model 20, tempco 17, resp 10, comparator 3, flow and logic 2 each, the
noise benches and ztc under 1. So the CPU is not the shared machine: the
budget of 150 is missed by about 2.2 times, with cal and the RF benches each
over their ledger lines.

**Ledger line for the law bench's 32 ns top level.** The law run grows from
84 to 92 ns of RF after its 2 ns reference, about a tenth more: about 5
core-minutes over three corners at the 52 core-minutes of the run above. The
28 ns level also passed the fit check at slow (0.326 dB), but it was run at
slow alone, so the bench takes the level that was run at every corner.
