* jelscope calibration mux bandwidth
.include $ROOT/netlist/master_th.spice
.param vin=0.75
.option num_threads=1

* Supply
Vdd vdd 0 {vdd}

* Probed node through 50 ohm, calibration level through 1 kohm, in selected
Vsource source 0 dc {vin} ac 1
Rsource source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* Mux into the master, tracking
Xmux in vcal cal sample vdd 0 calmux
Vstrobe strobe 0 0
Vhold hold_request 0 0
Xmaster sample held strobe hold_request vdd 0 master_th

* Test current into the mux output, off for the bandwidth
Itest 0 sample dc 0 ac 0

.control
save source in sample

* Take the bandwidth from the source to the mux output
ac dec 40 1e6 1e11
let gain = mag(v(sample) / v(source))
let corner = gain[0] / sqrt(2)
let bw_hz = -1
meas ac bw_hz when gain=$&corner fall=1
if bw_hz < 0
  echo "measure failed: no -3 dB point below 100 GHz"
  quit 1
end
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"

* Take the on-resistance from a test current at low frequency
alter @vsource[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 100k 100k
let ron_ohm = real(v(sample) - v(in))
echo "ron_ohm = $&ron_ohm"
.endc
.end
