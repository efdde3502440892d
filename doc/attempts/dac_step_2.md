# dac_step, attempt 2: 6 um by 6 um units (not adopted)

Row: dac_step, at most 0.26 mV.

Change: 6 um by 6 um PMOS units with 0.5 um of switch a unit at L 0.5 um,
and a 10 uA DAC diode.

Runs: DC runs of fujin_dac with its diode, tt, slow and fast, by hand; an AC
run at 1 MHz of the extracted core at tt, by hand, for the collector load.

| | tt | slow | fast |
|---|---|---|---|
| unit sigma | 0.93% | | |
| MSB step error at the outputs, 3.2 sigma | 0.21 to 0.25 mV over the three corners | | |
| col_ref at code 32 | 0.65 pF | | |

Result: the row was met, but the units loaded the collectors by 0.65 pF at
mid code against 0.37 pF before. The RF levels and the comparator's settling
in the search no longer held, so the cell was not adopted.

Design notes, section Trim DAC, collector load.
