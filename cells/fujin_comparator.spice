* fujin_comparator placeholder
.subckt fujin_comparator vdd vss a y
R1 a y 1k
.ends
