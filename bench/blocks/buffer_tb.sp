* jelscope follower window and slave settling
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* probed node through 50 ohm: 0.75 V, falling to 0.2 V 5 ns before the strobe
Vin in_source 0 PWL(0 0.75 300n 0.75 300.1n 0.2)
Rin in_source sample 50

* The master holds for the first 20 ns, so that its boost capacitor charges,
* and tracks for 285 ns, long enough for the slave to settle at the top of
* the window. It then holds from the strobe, and on hold_request 20 ns later
* as in a conversion. The slave tracks, and the comparator loads it.
Vstrobe strobe_source 0 PWL(0 0 305n 0 305.1n {vdd} 345n {vdd} 345.1n 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 325n 0 325.1n {vdd})
Rhold hold_source hold_request 50
Xmaster sample held strobe hold_request vdd 0 master_th
Vbuffer vdd vdd_buffer 0
Xbuffer held follower vref replica vservo i_pfol vdd_buffer 0 buffer
Xservo replica vref vservo i_servo vdd 0 servo
Vtrack slave_track 0 {vdd}
Xslave follower level slave_track vdd 0 slave_th
Xcomparator ramp level comparator_out i_comp vdd 0 comparator

* ramp held in reset
Vramp_reset ramp_reset 0 {vdd}
Vmode mode8 0 0
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp

.control
save level held vref replica vbuffer#branch

* Read the window at both ends of the range from the steady levels
tran 0.1n 500n 0 0.5n
meas tran level_top find v(level) at=299n
meas tran level_bottom find v(level) at=499n
meas tran held_bottom find v(held) at=499n
meas tran replica_v find v(replica) at=299n
meas tran vref_v find v(vref) at=299n
meas tran buffer_a find vbuffer#branch at=299n

* Take the settling time after the strobe
let error = abs(v(level) - level_bottom)
meas tran settled when error=1m fall=last
let settle_ns = (settled - 305e-9) * 1e9
let window_top_v = level_top
let window_bottom_v = level_bottom
let replica_offset_mv = (replica_v - vref_v) * 1e3
echo "window_top_v = $&window_top_v"
echo "window_bottom_v = $&window_bottom_v"
echo "replica_offset_mv = $&replica_offset_mv"
echo "settle_ns = $&settle_ns"

* Take the main sink from the buffer's supply current
* The buffer draws the 10 uA diode, the 20 and 5 uA pfet sources and both nfet
* followers from vdd, and the replica sink is a quarter of the main one.
let sink_ua = (buffer_a * 1e6 - 35) / 1.25
echo "sink_ua = $&sink_ua"
.endc
.end
