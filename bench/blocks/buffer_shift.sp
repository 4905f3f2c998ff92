* jelscope follower pair shift at mid-range
.option num_threads=1
.include $ROOT/netlist/servo.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/slave_th.spice

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* held level through the master's switch resistance
Vin in_source 0 0.45
Rin in_source held 1k

* follower pair, servo and tracking slave
Xbuffer held follower vref replica vservo i_pfol vdd 0 buffer
Xservo replica vref vservo i_servo vdd 0 servo
Vtrack slave_track 0 {vdd}
Xslave follower level slave_track vdd 0 slave_th

.control
op
let shift_mv = (v(level) - v(held)) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
