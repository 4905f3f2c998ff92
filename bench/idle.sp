* jelscope first conversion after a long idle track
.include $ROOT/netlist/channel.spice
.option num_threads=1

* Three conversions 1 us apart set the steady capture. The channel then
* tracks for `idle` before the next strobe, and the held level of that
* conversion is compared with the third's. Each conversion holds for 780 ns,
* as a 6-bit conversion does.
.param idle=50u s1=1u s2=2u s3=3u
.param s4={s3+800n+idle}

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* steady input through 50 ohm
Vin in_source 0 0.75
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* sequencer pins: precharge from 0 to 20 ns, then four conversions
Vstrobe strobe_source 0 PWL(0 0
+ {s1} 0 {s1+0.1n} {vdd} {s1+40n} {vdd} {s1+40.1n} 0
+ {s2} 0 {s2+0.1n} {vdd} {s2+40n} {vdd} {s2+40.1n} 0
+ {s3} 0 {s3+0.1n} {vdd} {s3+40n} {vdd} {s3+40.1n} 0
+ {s4} 0 {s4+0.1n} {vdd} {s4+40n} {vdd} {s4+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0
+ {s1+20n} 0 {s1+20.1n} {vdd} {s1+800n} {vdd} {s1+800.1n} 0
+ {s2+20n} 0 {s2+20.1n} {vdd} {s2+800n} {vdd} {s2+800.1n} 0
+ {s3+20n} 0 {s3+20.1n} {vdd} {s3+800n} {vdd} {s3+800.1n} 0
+ {s4+20n} 0 {s4+20.1n} {vdd})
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
save level
tran 0.1n 54.1u 0 2n

* slave level 150 ns after the third strobe and after the idle one
let steady = -1
let after_idle = -1
meas tran steady find v(level) at=3.15u
meas tran after_idle find v(level) at=53.95u
if steady < 0
  echo "idle: measure failed for the steady conversion"
  quit 1
end
if after_idle < 0
  echo "idle: measure failed for the conversion after the idle track"
  quit 1
end
let idle_mv = abs(after_idle - steady) * 1000
echo "idle_mv = $&idle_mv"
.endc
.end
