* jelscope hold-mode feedthrough from the probed node
.include $ROOT/netlist/channel.spice
.option num_threads=1

* The sequencer's pins as in an 8-bit conversion: hold_request two clocks
* after the strobe until done, the slave open from 140 ns after the strobe
* to the end of the count. The run holds for its first 20 ns, so that the
* boost capacitors charge, and tracks for 280 ns before the strobe, long
* enough for the slave to settle.
.param precharge=20n strobe=300n done={strobe+2710n}
.param level_from=0.2 level_to=0.75

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* step 5 ns after the strobe, through 50 ohm
Vin in_source 0 PWL(0 {level_from} {strobe+5n} {level_from} {strobe+5.1n} {level_to})
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* sequencer pins
Vstrobe strobe_source 0 PWL(0 0 {strobe} 0 {strobe+0.1n} {vdd} {strobe+40n} {vdd} {strobe+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} {precharge} {vdd} {precharge+0.1n} 0 {strobe+20n} 0 {strobe+20.1n} {vdd}
+ {done} {vdd} {done+0.1n} 0)
Rhold hold_source hold_request 50
Vtrack track_source 0 PWL(0 {vdd} {strobe+140n} {vdd} {strobe+140.1n} 0 {done} 0 {done+0.1n} {vdd})
Rtrack track_source slave_track 50

* sampler, comparator as the slave's load
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator

* ramp held in reset
Vramp_reset ramp_reset 0 {vdd}
Vmode mode8 0 0
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f

.control
save level xsampler.held
let points = 52
let samples = vector(4 * points)
let held_read = vector(4)
let failed = 0
let run = 0

* each direction, first without the step, then with it
foreach sense 1 -1
  foreach stepped 0 1
    if $sense > 0
      alterparam level_from = 0.2
      let level_to_now = 0.2 + 0.55 * $stepped
    else
      alterparam level_from = 0.75
      let level_to_now = 0.75 - 0.55 * $stepped
    end
    alterparam level_to = $&level_to_now
    reset
    tran 0.1n 3.02u 0 0.5n

    * read the master just before the slave opens, then the slave every 50 ns
    let value = -1
    meas tran value find v(xsampler.held) at=439n
    let held_read[run] = value
    if value < 0
      let failed = failed + 1
    end
    let k = 0
    while k < points
      let at_time = 445n + k * 50n
      let value = -1
      meas tran value find v(level) at=$&at_time
      if value < 0
        let failed = failed + 1
      end
      let samples[run * points + k] = value
      let k = k + 1
    end
    let run = run + 1
  end
end
if failed > 0
  echo "feedthrough: $&failed readings failed"
  quit 1
end

* refuse a slave that does not follow the input
let apart = samples[2 * points] - samples[0]
if apart < 0.3
  echo "feedthrough: the slave holds $&apart V apart for 0.75 and 0.2 V inputs, so it does not follow the input"
  quit 1
end

* slave change against the run without the step
let rise = samples[points, 2 * points - 1] - samples[0, points - 1]
let fall = samples[3 * points, 4 * points - 1] - samples[2 * points, 3 * points - 1]
let feedthrough_rise_mv = 1000 * vecmax(abs(rise))
let feedthrough_fall_mv = 1000 * vecmax(abs(fall))
let feedthrough_mv = feedthrough_rise_mv
if feedthrough_fall_mv > feedthrough_mv
  let feedthrough_mv = feedthrough_fall_mv
end
let feedthrough_open_mv = 1000 * abs(rise[0])
if abs(fall[0]) > abs(rise[0])
  let feedthrough_open_mv = 1000 * abs(fall[0])
end
let held_rise_mv = 1000 * (held_read[1] - held_read[0])
let held_fall_mv = 1000 * (held_read[3] - held_read[2])
let rise_open_mv = 1000 * rise[0]
let fall_open_mv = 1000 * fall[0]
echo "feedthrough: slave at its opening moves $&rise_open_mv mV on the rise and $&fall_open_mv mV on the fall"
echo "feedthrough_mv = $&feedthrough_mv"
echo "feedthrough_rise_mv = $&feedthrough_rise_mv"
echo "feedthrough_fall_mv = $&feedthrough_fall_mv"
echo "feedthrough_open_mv = $&feedthrough_open_mv"
echo "held_rise_mv = $&held_rise_mv"
echo "held_fall_mv = $&held_fall_mv"
.endc
.end
