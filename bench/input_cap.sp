* jelscope input capacitance
.include $ROOT/netlist/channel.spice
.param vin=0.2
.option num_threads=1

* The boost capacitors only charge while the switches are open, so each run
* starts in hold and tracks for 20 ns before the input steps by 5 mV. The
* capacitance is the charge that the step draws (measure.capacitance).
.param release=10n step_at=30n step=5m edge=10p

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* probed node through 50 ohm, calibration level through 1 kohm
Vsource source 0 PWL(0 {vin} {step_at} {vin} {step_at+edge} {vin+step})
Rsource source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k

* channel precharged in hold, then tracking, slave tracking as the load
Vcal_select cal 0 0
Vstrobe strobe 0 0
Vhold hold_source 0 PWL(0 {vdd} {release} {vdd} {release+0.1n} 0)
Rhold hold_source hold_request 50
Vtrack slave_track 0 {vdd}
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f

* ramp held in reset as the comparator's other input
Vramp_reset ramp_reset 0 {vdd}
Vmode mode8 0 0
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
save source vsource#branch

* step each level of the input range, recording from 1 ns before the step
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.75
  alterparam vin = $level
  reset
  tran 5p 36n 29n 5p
  let current = i(vsource)
  wrdata input_cap_{$level}.txt source current
  destroy all
end
.endc
.end
