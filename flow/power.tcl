# Power of the routed logic after calibration, at the flow's corners

define_corners {*}$::env(CORNERS)
read_liberty -corner slow $::env(FUJIN_SLOW_LIB)
read_liberty -corner fast $::env(FUJIN_FAST_LIB)
read_db $::env(FUJIN_RESULTS)/6_final.odb
read_sdc $::env(FUJIN_RESULTS)/6_final.sdc
read_spef $::env(FUJIN_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# After calibration rst_n and cal_en stay high, cmp is still and the gate
# holds the register clock low. The timer would carry clk through the gate,
# so its arc is cut. This must come before the first power report, because
# OpenSTA crashes on a change of activity after one.
set gate [get_cells register_gate.gate]
if { [llength $gate] != 1 } {
  error "no register clock gate in the netlist"
}
set_power_activity -input_ports [get_ports {rst_n cal_en cmp}] -activity 0 -duty 1
set_disable_timing -from CLK -to GCLK $gate
set_power_activity -pins [get_pins register_gate.gate/GCLK] -activity 0 -duty 0

set report $::env(FUJIN_POWER_REPORT)
file delete $report
foreach corner $::env(CORNERS) {
  set stream [open $report a]
  puts $stream "Corner: $corner"
  close $stream
  report_power -scene $corner -digits 4 >> $report
}
