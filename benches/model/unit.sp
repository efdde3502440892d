* model unit: one npn13G2 of the RF half at its operating point, with 94 GHz on the base
* The base and collector are held by sources at the levels of the blocks run, so the rise of the
* mean collector current gives the swing that reaches the junction behind the base and emitter
* resistances.
.include {{header}}

vc c 0 {{collector_voltage}}
vb b 0 dc {{base_voltage}} sin({{base_voltage}} {{amplitude}} 94g)
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
option temp={{temp}}
echo "# name value" > unit.txt
op
let ic0 = -i(vc)
let gm = @q.xq.qnpn13g2[gm]
echo "collector_current $&ic0" >> unit.txt
echo "transconductance $&gm" >> unit.txt
set ic0 = "$&ic0"

* 47 whole periods after half a nanosecond
tran 0.1p 1n 0 0.1p
meas tran mean avg i(vc) from=0.5n to=1n
let rise = -mean - ($ic0)
echo "collector_rise $&rise" >> unit.txt
echo "done" >> unit.txt
.endc
.end
