* jelscope model parameters: ramp and comparator
.include schedule.spice
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Cw_vref vref 0 10f
Vpfol vdd i_pfol 0
Vservo vdd i_servo 0

* ramp released by the schedule in each mode
Rreset reset_source ramp_reset 50
Rmode mode_source mode8 50
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f

* slave held level, fed as the follower feeds it
Rfollower level_source slave_in 1k
Rtrack track_source slave_track 50
Xslave slave_in level slave_track vdd 0 slave_th

* comparator against the held level
Cw_level level 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Cw_comparator_out comparator_out 0 10f

.control
set wr_singlescale
set wr_vecnames
save ramp ramp_reset comparator_out level
run
let ramp_pin = v(ramp_reset)
let ramp_node = v(ramp)
let flip = v(comparator_out)
let held = v(level)
wrdata converter.txt ramp_pin ramp_node flip held
.endc
.end
