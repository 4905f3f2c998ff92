* jelscope slave droop over one 8-bit hold
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/ramp.spice
.include $ROOT/netlist/comparator.spice
.param held_v=0.2 later_v=0.74
.param thold=200n tmove=1u
.option num_threads=1

* Supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
Vpfol vdd i_pfol 0
Vservo vdd i_servo 0
Cvref vref 0 50f

* Follower output through its 1.7 kohm, moving across the window mid-hold as
* the master tracks the probed node
Vfollower follower_source 0 PWL(0 {held_v} {tmove} {held_v} {tmove + 1n} {later_v})
Rfollower follower_source in 1.7k

* Slave opens with a 100 ps edge, the ramp starts one clock later in 8-bit mode
Vtrack track_source 0 PWL(0 {vdd} {thold} {vdd} {thold + 100p} 0)
Rtrack track_source slave_track 50
Vreset reset_source 0 PWL(0 {vdd} {thold + 10n} {vdd} {thold + 10.1n} 0)
Rreset reset_source ramp_reset 50
Vmode mode_source 0 {vdd}
Rmode mode_source mode8 50
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp

* Slave loaded by the comparator
Xslave in held slave_track vdd 0 slave_th
Xcomparator ramp held comparator_out i_comp vdd 0 comparator

.control
save held ramp comparator_out
let droops = vector(2) * 0
let run = 0

* Hold each end of the window while the follower moves to the other end
foreach pair 0.2,0.74 0.74,0.2
  if $pair = 0.2,0.74
    alterparam held_v = 0.2
    alterparam later_v = 0.74
  else
    alterparam held_v = 0.74
    alterparam later_v = 0.2
  end
  reset
  tran 0.2n 2.8u 0 1n

  * Take the largest excursion from 20 ns after the slave opens
  let start = -1
  let highest = -1
  let lowest = -1
  meas tran start find v(held) at=220n
  meas tran highest max v(held) from=220n to=2780n
  meas tran lowest min v(held) from=220n to=2780n
  if start < 0 | highest < 0 | lowest < 0
    echo "measure failed: slave level in run $&run"
    quit 1
  end
  let droops[run] = max(highest - start, start - lowest) * 1000
  let run = run + 1
end

let droop_mv = vecmax(droops)
echo "droop_mv = $&droop_mv"
.endc
.end
