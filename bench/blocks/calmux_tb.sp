* jelscope calibration mux bandwidth
.include $ROOT/netlist/master_th.spice
.param vin=0.75
.option num_threads=1

* The boost capacitors only charge while the switches are open, so each run
* starts in hold and tracks for 20 ns before the input steps by 5 mV. The
* bandwidth comes from the step response (measure.bandwidth). A second, coarser
* run drives a test current into the output from 40 to 60 ns for the
* on-resistance, and its input does not step.
.param release=10n step_at=30n step=5m edge=10p test=0

* Supply
Vdd vdd 0 {vdd}

* Probed node through 50 ohm, calibration level through 1 kohm, in selected
Vsource source 0 PWL(0 {vin} {step_at} {vin} {step_at+edge} {vin+step})
Rsource source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* Mux into the master, precharged in hold
Vstrobe strobe 0 0
Vhold hold_source 0 PWL(0 {vdd} {release} {vdd} {release+0.1n} 0)
Rhold hold_source hold_request 50
Xmux in vcal cal hold_request sample vdd 0 calmux
Xmaster sample held strobe hold_request vdd 0 master_th

* Test current into the mux output
Itest 0 sample PWL(0 0 40n 0 40.1n {test} 60n {test} 60.1n 0)

.control
set wr_singlescale
set wr_vecnames
save source in sample

* Record the mux output from 1 ns before the step to 6 ns after it
tran 5p 36n 29n 5p
let output = v(sample)
wrdata calmux_tb.txt source output

* Take the on-resistance from the drop that a 20 uA test current adds
alterparam step = 0
alterparam test = 20u
reset
tran 10p 70n 0 10p
let drop = v(sample) - v(in)
let drop_off = -1
let drop_on = -1
meas tran drop_off find drop at=39n
meas tran drop_on find drop at=59n
if drop_on <= drop_off
  echo "measure failed: the test current drops nothing across the switch"
  quit 1
end
let ron_ohm = (drop_on - drop_off) / 20u
echo "ron_ohm = $&ron_ohm"
.endc
.end
