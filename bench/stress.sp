* jelscope voltage stress on the switches' devices
.include $ROOT/netlist/channel.spice
.include saves.spice
.option num_threads=1

* Two conversions at 0.75 V, where the boosted gates reach highest: the
* first through in, the second through vcal. The channel holds from 0 to
* 20 ns, which charges the boost capacitors.

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* inputs through their source impedances
Vin in_source 0 0.75
Rin in_source in 50
Vcal vcal_source 0 0.75
Rcal vcal_source vcal 1k
Vselect select_source 0 PWL(0 0 1000n 0 1000.1n {vdd})
Rselect select_source cal 50

* sequencer pins
Vstrobe strobe_source 0 PWL(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0
+ 1100n 0 1100.1n {vdd} 1140n {vdd} 1140.1n 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 120n 0 120.1n {vdd} 900n {vdd} 900.1n 0
+ 1120n 0 1120.1n {vdd} 1900n {vdd} 1900.1n 0)
Rhold hold_source hold_request 50
Vtrack track_source 0 {vdd}
Rtrack track_source slave_track 50

* sampler, comparator and ramp in reset as the slave's load
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Vreset ramp_reset 0 {vdd}
Vmode mode8 0 0
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp

.control
tran 10p 2000n 0 50p
write stress.raw
.endc
.end
