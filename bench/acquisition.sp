* jelscope acquisition after a 1 ns edge
.include $ROOT/netlist/channel.spice
.option num_threads=1

* Each run holds for its first 20 ns, so that the boost capacitors charge,
* and then tracks the edge's first level for more than 200 ns, long enough for
* the slave to settle. The edge ends `delay` before the strobe, and the slave
* is read after it opens, 140 ns after the strobe as the sequencer opens it at
* the earliest.
.param precharge=20n strobe=300n delay=50n level_from=0.2 level_to=0.75
.param edge_end={strobe-delay}

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* 1 ns edge through 50 ohm
Vin in_source 0 PWL(0 {level_from} {edge_end-1n} {level_from} {edge_end} {level_to})
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* sequencer pins: precharge, strobe, hold_request two clocks later, slave opening
Vstrobe strobe_source 0 PWL(0 0 {strobe} 0 {strobe+0.1n} {vdd} {strobe+40n} {vdd} {strobe+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} {precharge} {vdd} {precharge+0.1n} 0 {strobe+20n} 0 {strobe+20.1n} {vdd})
Rhold hold_source hold_request 50
Vtrack track_source 0 PWL(0 {vdd} {strobe+140n} {vdd} {strobe+140.1n} 0)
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
let delays = vector(15)
let delays[0] = 0.5
let delays[1] = 0.75
let delays[2] = 1
let delays[3] = 1.25
let delays[4] = 1.5
let delays[5] = 1.75
let delays[6] = 2
let delays[7] = 2.25
let delays[8] = 2.5
let delays[9] = 2.75
let delays[10] = 3
let delays[11] = 5
let delays[12] = 10
let delays[13] = 20
let delays[14] = 50
let runs = 2 * (length(delays) + 1)
let delay_list = vector(runs)
let direction_list = vector(runs)
let slave_list = vector(runs)
let failed = 0
let row = 0

* each direction: the level from a DC input, then each edge
foreach sense 1 -1
  if $sense > 0
    let start_level = 0.2
    let final_level = 0.75
  else
    let start_level = 0.75
    let final_level = 0.2
  end
  alterparam level_to = $&final_level
  let k = -1
  while k < length(delays)

    * k = -1 is the DC run, which starts at the final level
    if k < 0
      alterparam level_from = $&final_level
      alterparam delay = 50n
      let delay_now = -1
    else
      alterparam level_from = $&start_level
      let delay_now = delays[k]
      let delay_s = delay_now * 1e-9
      alterparam delay = $&delay_s
    end
    reset
    tran 0.02n 450n 0 0.1n
    let level_read = -1
    meas tran level_read find v(level) at=445n
    if level_read < 0
      echo "acquisition: measure failed, direction $sense, delay $&delay_now ns"
      let failed = failed + 1
    end
    let delay_list[row] = delay_now
    let direction_list[row] = $sense
    let slave_list[row] = level_read
    let row = row + 1
    let k = k + 1
  end
end

if failed > 0
  echo "acquisition: $&failed runs failed"
  quit 1
end

* write one row a run
set wr_singlescale
set wr_vecnames
setplot new
let delay_ns = const.delay_list
let direction = const.direction_list
let slave = const.slave_list
setscale delay_ns
wrdata acquisition.txt direction slave
.endc
.end
