* jelscope model parameters: sampler chain
.include $ROOT/netlist/channel.spice
.include schedule.spice
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Cw_vref vref 0 10f

* levels and logic pins from the schedule, through their source impedances
Rin in_source in 50
Rcal vcal_source vcal 1k
Rselect select_source cal 50
Rstrobe strobe_source strobe 50
Rhold hold_source hold_request 50
Rtrack track_source slave_track 50

* sampler chain, loaded by the comparator while the ramp is held in reset
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f
Vreset reset_source 0 {vdd}
Rreset reset_source ramp_reset 50
Vmode mode_source 0 0
Rmode mode_source mode8 50
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Cw_comparator_out comparator_out 0 10f

.control
set wr_singlescale
set wr_vecnames
save xsampler.held xsampler.follower level
run
let held = v(xsampler.held)
let follower = v(xsampler.follower)
let slave = v(level)
wrdata sampler.txt held follower slave
.endc
.end
