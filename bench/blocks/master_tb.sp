* jelscope master track bandwidth
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/buffer.spice
.include $ROOT/netlist/servo.spice
.include $ROOT/netlist/slave_th.spice
.param vin=0.75
.option num_threads=1

* The boost capacitor only charges while the switch is open, so the run
* starts in hold and tracks for 20 ns before the input steps by 5 mV. The
* bandwidth comes from the step response (measure.bandwidth).
.param release=10n step_at=30n step=5m edge=10p

* Supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Vramp vdd i_ramp 0
Vcomp vdd i_comp 0

* Probed node through 50 ohm straight into the master, precharged in hold
Vsource source 0 PWL(0 {vin} {step_at} {vin} {step_at+edge} {vin+step})
Rsource source sample 50
Vstrobe strobe 0 0
Vhold hold_source 0 PWL(0 {vdd} {release} {vdd} {release+0.1n} 0)
Rhold hold_source hold_request 50
Xmaster sample held strobe hold_request vdd 0 master_th

* Follower pair as the load, slave tracking behind it
Xbuffer held follower vref replica vservo i_pfol vdd 0 buffer
Xservo replica vref vservo i_servo vdd 0 servo
Vtrack slave_track 0 {vdd}
Xslave follower level slave_track vdd 0 slave_th

.control
set wr_singlescale
set wr_vecnames
save source held

* Record the hold node from 1 ns before the step to 6 ns after it
tran 5p 36n 29n 5p
let output = v(held)
wrdata master_tb.txt source output
.endc
.end
