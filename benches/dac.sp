* dac: fujin_core with done high and no RF, the MSB step and the units' headroom from DC operating points
.include rf_source.inc
.include cmp_bias_load.inc

* supplies and references
vdd vdd 0 {vdd}
biptat vdd iptat i=5u*(temper+273.15)/300.15

* code from sources, done high
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vdone done 0 {vdd}

* both inputs terminated, no RF
xdummy_rf rf_in fujin_rf_dummy
xdummy_ref rf_ref fujin_rf_dummy

xcore vdd 0 rf_in rf_ref iptat code0 code1 code2 code3 code4 code5 done col_rf col_ref vbn ibias_cmp fujin_core

* rshunt: the cold operating point stalls on the HBTs' self-heating without a path to ground at every node
.options reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* The replica collector moves by R_C times the DAC current, so its voltage steps give the current steps.
* Each pass runs the codes 0, 31, 32 and 63, and takes the least V_SD over the units that feed a
* collector (the fixed units and the bits that are set), with the drop across R_C beside it.
foreach cold 0 1
  if $cold > 0
    option temp=-40
  end

  * code 0
  alter vcode0 dc=0
  alter vcode1 dc=0
  alter vcode2 dc=0
  alter vcode3 dc=0
  alter vcode4 dc=0
  alter vcode5 dc=0
  op
  let supply = v(vdd)
  set supply = "$&supply"
  let col = v(col_ref)
  set col0 = "$&col"
  let vsd = v(vdd) - v(xcore.xdac.srcf)
  set vsd_least = "$&vsd"
  let drop = v(vdd) - v(col_rf)
  set drop_least = "$&drop"

  * code 31
  alter vcode0 dc=$supply
  alter vcode1 dc=$supply
  alter vcode2 dc=$supply
  alter vcode3 dc=$supply
  alter vcode4 dc=$supply
  alter vcode5 dc=0
  op
  let col = v(col_ref)
  set col31 = "$&col"
  let vsd = v(vdd) - v(xcore.xdac.src0)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src1)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src2)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src3)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src4)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.srcf)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end

  * code 32
  alter vcode0 dc=0
  alter vcode1 dc=0
  alter vcode2 dc=0
  alter vcode3 dc=0
  alter vcode4 dc=0
  alter vcode5 dc=$supply
  op
  let col = v(col_ref)
  set col32 = "$&col"
  let vsd = v(vdd) - v(xcore.xdac.src5)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.srcf)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end

  * code 63, the least drop across R_C
  alter vcode0 dc=$supply
  alter vcode1 dc=$supply
  alter vcode2 dc=$supply
  alter vcode3 dc=$supply
  alter vcode4 dc=$supply
  alter vcode5 dc=$supply
  op
  let col = v(col_ref)
  set col63 = "$&col"
  let vsd = v(vdd) - v(xcore.xdac.src0)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src1)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src2)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src3)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src4)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.src5)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let vsd = v(vdd) - v(xcore.xdac.srcf)
  if vsd < $vsd_least
    set vsd_least = "$&vsd"
  end
  let drop = v(vdd) - v(col_ref)
  if drop < $drop_least
    set drop_least = "$&drop"
  end

  let lsb = ($col63 - $col0)/63
  let step = ($col32 - $col31)/lsb
  if $cold = 0
    echo "msb_step_lsb = $&step"
    echo "min_unit_vsd_v = $vsd_least"
    echo "min_drop_v = $drop_least"
  else
    echo "msb_step_cold_lsb = $&step"
    echo "min_unit_vsd_cold_v = $vsd_least"
    echo "min_drop_cold_v = $drop_least"
  end
end
.endc
.end
