# dac_step, attempt 1: 1 um by 8 um units with one switch a bit

Row: dac_step, the MSB step error at 3.2 sigma, at most the 0.26 mV of the
offset budget (design notes, offset budget).

Change: the first trim DAC, with 1 um by 8 um PMOS units and one 1 um switch
a bit.

Runs: DC runs of fujin_dac with its diode at the three corners, by hand, and
a DC run of the extracted core at slow for the MSB step. The notes keep the
range over the corners, not each corner's figure.

| | tt | slow | fast |
|---|---|---|---|
| MSB step error at the outputs, 3.2 sigma | 0.35 to 0.40 mV over the three corners | | |

Result: unmet. The kit's 4 nm width error, drawn once an instance, moved
every unit of a bit together by about 0.4%, the largest part of the step
error. The single switch a bit also dropped 20 mV at the MSB, which made the
MSB step 0.93 LSB (extracted core, slow), so the switches now scale with
their bit.

Design notes, section Trim DAC.
