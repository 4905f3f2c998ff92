* jelscope input capacitance
.include $ROOT/netlist/channel.spice
.param vin=0.2
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* probed node through 50 ohm and an ammeter
Vsource source 0 dc {vin} ac 1
Rsource source in_source 50
Vmeter in_source in 0
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k

* channel tracking, slave tracking as the load
Vcal_select cal 0 0
Vstrobe strobe 0 0
Vhold hold_request 0 0
Vtrack slave_track 0 {vdd}
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Vramp ramp 0 0

.control
set wr_singlescale
set wr_vecnames
save in vmeter#branch

* sweep the input range
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.75
  alterparam vin = $level
  reset
  ac dec 5 1e6 1e8
  let yre = real(i(vmeter)/v(in))
  let yim = imag(i(vmeter)/v(in))
  wrdata input_cap_{$level}.txt yre yim
  destroy all
end
.endc
.end
