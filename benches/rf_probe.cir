* rf_probe: the RF source network alone, for the available power at 94 GHz
.include rf_source.inc
xprobe oc fujin_rf_probe
.end
