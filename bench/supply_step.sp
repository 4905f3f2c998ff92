* jelscope hold against a supply step
.include $ROOT/netlist/channel.spice
.option num_threads=1

* The sequencer's pins as in an 8-bit conversion: hold_request two clocks
* after the strobe, the slave open from 140 ns after the strobe. The pins
* come from the logic on vddd, which does not step. The run holds for its
* first 20 ns, so that the boost capacitors charge, and tracks for 280 ns
* before the strobe, long enough for the slave to settle.
.param precharge=20n strobe=300n done={strobe+2710n}
.param level=0.2 step_at=320n step=0

* supplies and bias, vdd stepping by 50 mV in 1 ns
Vdd vdd 0 PWL(0 {vdd} {step_at} {vdd} {step_at+1n} {vdd+step})
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* DC input through 50 ohm
Vin in_source 0 {level}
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
save level
let points = 5
let reads = vector(points)
let reads[0] = 445n
let reads[1] = 600n
let reads[2] = 800n
let reads[3] = 1000n
let reads[4] = 1200n

* Steps start 0.5 ns before the strobe, so that the edge is centred on it, then
* 20 ns and 100 ns after it and 10 ns before the slave opens.
let starts = vector(4)
let starts[0] = 299.5n
let starts[1] = 320n
let starts[2] = 400n
let starts[3] = 430n
let runs = 2 * (1 + 4 * 2)
let slave = vector(runs * points)
let failed = 0
let run = 0

* each level: a run without the step, then each start up and down
foreach input 0.2 0.75
  alterparam level = $input
  let case = 0
  while case < 9
    if case = 0
      alterparam step = 0
    else
      let start_index = floor((case - 1) / 2)
      let start_now = starts[start_index]
      alterparam step_at = $&start_now
      let odd = case - 2 * floor(case / 2)
      if odd = 1
        alterparam step = 0.05
      else
        alterparam step = -0.05
      end
    end
    reset
    tran 0.1n 1.21u 0 0.5n
    let k = 0
    while k < points
      let at_time = reads[k]
      let value = -1
      meas tran value find v(level) at=$&at_time
      if value < 0
        let failed = failed + 1
      end
      let slave[run * points + k] = value
      let k = k + 1
    end
    let run = run + 1
    let case = case + 1
  end
end
if failed > 0
  echo "supply_step: $&failed readings failed"
  quit 1
end

* refuse a slave that does not follow the input
let apart = slave[9 * points] - slave[0]
if apart < 0.3
  echo "supply_step: the slave holds $&apart V apart for 0.75 and 0.2 V inputs, so it does not follow the input"
  quit 1
end

* slave change against the run without the step, worst of each start
let worst = 0 * vector(4)
let worst_at_opening = 0
let level_index = 0
while level_index < 2
  let base = level_index * 9 * points
  let case = 1
  while case < 9
    let start_index = floor((case - 1) / 2)
    let first = base + case * points
    let change = slave[first, first + points - 1] - slave[base, base + points - 1]
    let largest = 1000 * vecmax(abs(change))
    if largest > worst[start_index]
      let worst[start_index] = largest
    end
    if abs(1000 * change[0]) > worst_at_opening
      let worst_at_opening = abs(1000 * change[0])
    end
    let case = case + 1
  end
  let level_index = level_index + 1
end
let supply_step_mv = vecmax(worst)
let supply_step_strobe_mv = worst[0]
let supply_step_20ns_mv = worst[1]
let supply_step_100ns_mv = worst[2]
let supply_step_late_mv = worst[3]
echo "supply_step_mv = $&supply_step_mv"
echo "supply_step_strobe_mv = $&supply_step_strobe_mv"
echo "supply_step_20ns_mv = $&supply_step_20ns_mv"
echo "supply_step_100ns_mv = $&supply_step_100ns_mv"
echo "supply_step_late_mv = $&supply_step_late_mv"
echo "supply_step_opening_mv = $&worst_at_opening"
.endc
.end
