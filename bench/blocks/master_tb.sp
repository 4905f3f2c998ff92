* jelscope master track bandwidth
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/buffer.spice
.include $ROOT/netlist/servo.spice
.include $ROOT/netlist/slave_th.spice
.param vin=0.75
.option num_threads=1

* Supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Vramp vdd i_ramp 0
Vcomp vdd i_comp 0

* Probed node through 50 ohm straight into the master, tracking
Vsource source 0 dc {vin} ac 1
Rsource source sample 50
Vstrobe strobe 0 0
Vhold hold_request 0 0
Xmaster sample held strobe hold_request vdd 0 master_th

* Follower pair as the load, slave tracking behind it
Xbuffer held follower vref replica vservo i_pfol vdd 0 buffer
Xservo replica vref vservo i_servo vdd 0 servo
Vtrack slave_track 0 {vdd}
Xslave follower level slave_track vdd 0 slave_th

.control
save source held

* Take the bandwidth from the source to the hold node
ac dec 40 1e6 1e11
let gain = mag(v(held) / v(source))
let corner = gain[0] / sqrt(2)
let bw_hz = -1
meas ac bw_hz when gain=$&corner fall=1
if bw_hz < 0
  echo "measure failed: no -3 dB point below 100 GHz"
  quit 1
end
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
