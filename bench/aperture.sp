* jelscope aperture delay over the input range
.include $ROOT/netlist/channel.spice
.option num_threads=1

* The input rises from 0 V at 0.5 V/ns and passes `crossing` at the strobe.
* The channel holds from 0 to 20 ns, which charges the boost capacitors,
* and tracks for 80 ns before the strobe.
.param strobe=100n crossing=0.5 slope=0.5e9

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* ramp through 50 ohm
Vin in_source 0 PWL(0 0 {strobe-crossing/slope} 0 {strobe+0.1/slope} {crossing+0.1})
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* sequencer pins: precharge, strobe, hold_request two clocks later
* The strobe's 100 ps edge is centred on `strobe`.
Vstrobe strobe_source 0 PWL(0 0 {strobe-50p} 0 {strobe+50p} {vdd} {strobe+40n} {vdd} {strobe+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 {strobe+20n} 0 {strobe+20.1n} {vdd})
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
save xsampler.held in_source
let levels = vector(5)
let levels[0] = 0.2
let levels[1] = 0.35
let levels[2] = 0.5
let levels[3] = 0.65
let levels[4] = 0.75
let instants = 0*vector(5)
let failed = 0

* each level: the held level 10 ns after the strobe, as a time
let k = 0
while k < 5
  let now = levels[k]
  alterparam crossing = $&now
  reset
  tran 10p 112n 90n
  let held_level = -1
  meas tran held_level find v(xsampler.held) at=110n
  if held_level < 0
    echo "aperture: measure failed at $&now V"
    let failed = failed + 1
  end
  let instants[k] = (held_level - now) / 0.5e9 * 1e12
  let k = k + 1
end
if failed > 0
  echo "aperture: $&failed runs failed"
  quit 1
end

* effective sampling instants and their spread
let instant_0v20 = instants[0]
let instant_0v35 = instants[1]
let instant_0v50 = instants[2]
let instant_0v65 = instants[3]
let instant_0v75 = instants[4]
echo "instant_0v20_ps = $&instant_0v20"
echo "instant_0v35_ps = $&instant_0v35"
echo "instant_0v50_ps = $&instant_0v50"
echo "instant_0v65_ps = $&instant_0v65"
echo "instant_0v75_ps = $&instant_0v75"
let spread = vecmax(instants) - vecmin(instants)
echo "aperture_ps = $&spread"
.endc
.end
