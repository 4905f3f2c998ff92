Comparator testbench

.option num_threads=1
.param lvl=450 m8=0 trel=100n
.param treset={trel + 686n + m8*2057n}

* Supply, bench current and bias
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
vpfol vdd i_pfol 0
vservo vdd i_servo 0
cvref vref 0 50f

* Ramp with its logic inputs through 1 kohm
vreset reset_src 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {treset} 0 {treset+100p} {vdd})
rreset reset_src ramp_reset 1k
vmode mode_src 0 {m8*vdd}
rmode mode_src mode8 1k
xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp

* Held level on 1 pF, fed through 100 Mohm
vlevel level_src 0 {lvl*1m}
rlevel level_src level 100meg
xhold level 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Comparator with its own supply ammeter
vcomp vdd vdd_comp 0
xcomp ramp level out i_comp vdd_comp 0 comparator
cwire out 0 10f

.control
save v(ramp) v(level) v(out) v(ramp_reset) i(vcomp) v(vdd)
let delays6 = vector(5) * 0
let delays8 = vector(3) * 0
let kicks = vector(8) * 0
let couplings = vector(5) * 0
let recoveries = vector(5) * 0
let run = 0
let failed = 0
let idd_ua = 0
let out_reset_v = 0
let top_level_v = 0

* Convert each level in 6-bit mode, then the middle three in 8-bit mode
foreach mode 0 1
  if $mode = 0
    set levels = ( 150 200 450 750 850 )
  else
    set levels = ( 200 450 750 )
  end
  let slot = 0
  foreach mv $levels
    echo "running $mv mV, mode8 $mode"
    alterparam lvl = $mv
    alterparam m8 = $mode
    reset
    if $mode = 0
      tran 0.1n 900n 0 0.3n
    else
      let stop = 100e-9 + 1.3 * $mv * 1e-3 / 0.4375e6 + 200e-9
      tran 0.1n $&stop 0 0.3n
    end
    let half = v(vdd)[0] / 2

    * Take the delay from the crossing to the flip
    let tcross = -1
    let tout = -1
    meas tran tcross when v(ramp)=v(level) cross=1
    meas tran tout when v(out)=$&half rise=1
    if tcross < 0 | tout < 0
      echo "measure failed: crossing or flip at $mv mV, mode8 $mode"
      let failed = failed + 1
    else
      let delay = (tout - tcross) * 1e9
      if $mode = 0
        let delays6[slot] = delay
        let top_level_v = max(top_level_v, $mv * 1e-3)
        echo "delay6_ns_$mv = $&delay"
      else
        let delays8[slot] = delay
        echo "delay8_ns_$mv = $&delay"
      end

      * Take the kickback as the step at the flip, off the trend just before it
      let t1 = tout - 13e-9
      let t2 = tout - 3e-9
      let t3 = tout + 20e-9
      let level_t1 = -1
      let level_t2 = -1
      meas tran level_t1 find v(level) at=$&t1
      meas tran level_t2 find v(level) at=$&t2
      if level_t1 < 0 | level_t2 < 0
        echo "measure failed: level at $mv mV, mode8 $mode"
        let failed = failed + 1
      else
        let rate = (level_t2 - level_t1) / 10e-9
        let step = v(level) - level_t2 - rate * (time - t2)
        let step_high = -1
        let step_low = 1
        meas tran step_high max step from=$&t2 to=$&t3
        meas tran step_low min step from=$&t2 to=$&t3
        if step_high < -0.5 | step_low > 0.5
          echo "measure failed: kickback at $mv mV, mode8 $mode"
          let failed = failed + 1
        else
          let kicks[run] = max(step_high, -step_low) * 1000
        end
      end
    end

    * Check the output during reset, the coupling over the ramp and the recovery
    if $mode = 0
      let out_high = -1
      let level_start = -1
      let level_top = -1
      let trise = -1
      let tback = -1
      meas tran out_high max v(out) from=10e-9 to=95e-9
      meas tran level_start find v(level) at=95e-9
      meas tran level_top find v(level) at=780e-9
      meas tran trise when v(ramp_reset)=$&half rise=1
      meas tran tback when v(out)=$&half fall=1
      if out_high < 0 | level_start < 0 | level_top < 0 | trise < 0 | tback < 0
        echo "measure failed: reset, coupling or recovery at $mv mV"
        let failed = failed + 1
      else
        let out_reset_v = max(out_reset_v, out_high)
        let couplings[slot] = abs(level_top - level_start) * 1000
        let recoveries[slot] = (tback - trise) * 1e9
      end
    end

    * Take the idle supply current in the first run
    if run = 0
      let idd = -1
      meas tran idd avg i(vcomp) from=50e-9 to=95e-9
      if idd < 0
        echo "measure failed: supply current"
        let failed = failed + 1
      else
        let idd_ua = idd * 1e6
      end
    end

    let slot = slot + 1
    let run = run + 1
  end
end

* Sum up, with the spreads over 0.2 to 0.75 V
if failed > 0
  echo "$&failed measures failed"
  quit 1
end
let spread6_ns = vecmax(delays6[1,3]) - vecmin(delays6[1,3])
let spread8_ns = vecmax(delays8) - vecmin(delays8)
let kick_mv = vecmax(kicks)
let coupling_mv = vecmax(couplings)
let recovery_ns = vecmax(recoveries)
echo "spread6_ns = $&spread6_ns"
echo "spread8_ns = $&spread8_ns"
echo "kick_mv = $&kick_mv"
echo "coupling_mv = $&coupling_mv"
echo "recovery_ns = $&recovery_ns"
let reset_margin_v = v(vdd)[0] / 2 - out_reset_v
echo "reset_margin_v = $&reset_margin_v"
echo "idd_ua = $&idd_ua"
echo "top_level_v = $&top_level_v"
.endc

.end
