* jelscope model parameters: comparator offset
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Cw_vref vref 0 10f
Vpfol vdd i_pfol 0
Vservo vdd i_servo 0
Vramp_load vdd i_ramp 0

* comparator between two stiff levels
Vramp ramp 0 0.45
Vlevel level 0 0.45
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Cw_comparator_out comparator_out 0 10f

.control
save comparator_out vdd
let failed = 0
foreach level 0.15 0.45 0.8
  alter vlevel dc = $level
  let low = $level - 0.02
  let high = $level + 0.02
  dc vramp $&low $&high 0.05m
  let half = v(vdd)[0] / 2
  let flip = -1
  meas dc flip when v(comparator_out)=$&half rise=1
  if flip < 0
    echo "comparator: no flip at $level V"
    let failed = failed + 1
  else
    let offset_mv = (flip - $level) * 1000
    echo "comparator: level $level V offset $&offset_mv mV"
    echo "comparator_flip $level $&flip"
  end
end
if failed > 0
  quit 1
end
.endc
.end
