* jelscope track bandwidth
.include $ROOT/netlist/channel.spice
.param vin=0.75
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* probed node through 50 ohm, calibration level through 1 kohm
Vsource source 0 dc {vin} ac 1
Rsource source in 50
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
save xsampler.held source
ac dec 40 1e6 2e10
let gain = mag(v(xsampler.held)/v(source))
wrdata track_bw.txt gain
.endc
.end
