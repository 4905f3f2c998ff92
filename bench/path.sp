* jelscope master pedestal through in and through vcal
.include $ROOT/netlist/channel.spice
.option num_threads=1

* One strobe through in (cal low), one through vcal (cal high). The run holds
* for its first 20 ns, so that the boost capacitors charge, and tracks for
* 200 ns before the first strobe.
.param precharge=20n s1=220n s2=720n

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* both sources at 0.5 V: in through 50 ohm, vcal through 1 kohm
Vin in_source 0 0.5
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 PWL(0 0 {s2-200n} 0 {s2-199.9n} {vdd})
Rselect select_source cal 50

* 40 ns strobes, hold_request 20 ns later for 200 ns as in a conversion
Vstrobe strobe_source 0 PWL(0 0
+ {s1} 0 {s1+0.1n} {vdd} {s1+40n} {vdd} {s1+40.1n} 0
+ {s2} 0 {s2+0.1n} {vdd} {s2+40n} {vdd} {s2+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} {precharge} {vdd} {precharge+0.1n} 0
+ {s1+20n} 0 {s1+20.1n} {vdd} {s1+220n} {vdd} {s1+220.1n} 0
+ {s2+20n} 0 {s2+20.1n} {vdd} {s2+220n} {vdd} {s2+220.1n} 0)
Rhold hold_source hold_request 50

* slave tracking, comparator as its load
Vtrack track_source 0 {vdd}
Rtrack track_source slave_track 50
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator

* ramp held in reset
Vramp_reset ramp_reset 0 {vdd}
Vmode mode8 0 0
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f

.control
save xsampler.held cal
tran 0.05n 970n 0 0.2n

* read the held level 30 ns after each strobe, when the slave would still be settling
let held_in = -1
let held_vcal = -1
let cal_at_in = -10
let cal_at_vcal = -10
meas tran held_in find v(xsampler.held) at=250n
meas tran held_vcal find v(xsampler.held) at=750n
meas tran cal_at_in find v(cal) at=250n
meas tran cal_at_vcal find v(cal) at=750n
if held_in < 0 | held_vcal < 0 | cal_at_in < -5 | cal_at_vcal < -5
  echo "path: measure failed"
  quit 1
end
if cal_at_in > 0.1 | cal_at_vcal < 1
  echo "path: cal is not low through in and high through vcal"
  quit 1
end
let path_signed_mv = (held_vcal - held_in) * 1000
let path_difference_mv = abs(path_signed_mv)
let pedestal_in_mv = (held_in - 0.5) * 1000
let pedestal_vcal_mv = (held_vcal - 0.5) * 1000
echo "path_difference_mv = $&path_difference_mv"
echo "path_signed_mv = $&path_signed_mv"
echo "pedestal_in_mv = $&pedestal_in_mv"
echo "pedestal_vcal_mv = $&pedestal_vcal_mv"
.endc
.end
