* jelscope wake-up from a supply ramp
.include $ROOT/netlist/channel.spice
.option num_threads=1

* vdd ramps from 0 V in 1 us with ibias applied, while the logic's supply is
* already up and holds the sequencer in reset until 1.5 us. The master holds
* and the mux is open through the reset and for 8 clocks after it, and a
* strobe can arm 13 clocks after it. The first 8-bit conversion starts 20 us
* after the ramp begins and a second one at rest, 10 us later. Every node
* starts at 0 V, with no operating point.
.param first=20003.3n second=30003.3n

* supplies, bias and reset
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddd vddd 0 {vdd}
Ibias vdd ibias 10u
Vreset reset_source 0 PWL(0 0 1.5u 0 1.5001u {vdd})
Rreset reset_source rst_n 50

* 100 MHz clock
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclock clock_source clk 50

* 40 ns strobes
Vstrobe strobe_source 0 PWL(0 0
+ {first} 0 {first+0.1n} {vdd} {first+40n} {vdd} {first+40.1n} 0
+ {second} 0 {second+0.1n} {vdd} {second+40n} {vdd} {second+40.1n} 0)
Rstrobe strobe_source strobe 50

* mid-range DC input through 50 ohm
Vin in_source 0 0.45
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k

* static pins, 8-bit mode
Vselect select_source 0 0
Rselect select_source cal 50
Vmode mode_source 0 {vdd}
Rmode mode_source mode8 50
Vhalf half_source 0 0
Rhalf half_source ramp_half 50

Xjelscope in vcal cal strobe clk rst_n mode8 ramp_half ibias
+ code7 code6 code5 code4 code3 code2 code1 code0 done_pin vdd vddd 0 jelscope

.control
save xjelscope.xchannel.xsampler.vservo xjelscope.xchannel.level done_pin vdd code7 code6 code5 code4 code3 code2 code1 code0
let first = 20003.3n
let second = 30003.3n
tran 0.5n 33u 0 2n uic
let vservo = v(xjelscope.xchannel.xsampler.vservo)

* take the logic threshold from the supply at the end
let supply = -1
meas tran supply find v(vdd) at=32.9u
let half = supply / 2

* take the servo's final level from the rest before the second strobe
let final = -1
meas tran final avg vservo from=29u to=29.95u
if final < 0
  echo "wake_up: no final servo level"
  quit 1
end
let error = abs(vservo - final)

* last time before the first strobe that the servo is 1 mV or more off
let error_first = -1
meas tran error_first find error at=19.95u
if error_first < 0
  echo "wake_up: no servo reading at 19.95 us"
  quit 1
end
let settled = -1
if error_first < 1m
  meas tran settled when error=1m fall=last from=0 to=19.95u
else
  meas tran settled when error=1m fall=last from=23u to=29.95u
end
if settled < 0
  echo "wake_up: the servo is not within 1 mV of its final level by 29.95 us"
  quit 1
end

* read both codes while done is high
let done_first = -1
let done_second = -1
meas tran done_first when v(done_pin)=half rise=1
meas tran done_second when v(done_pin)=half rise=2
if done_first < first
  echo "wake_up: no done pulse after the first strobe"
  quit 1
end
if done_second < second
  echo "wake_up: no done pulse after the second strobe"
  quit 1
end
let codes = 0 * vector(2)
let reads = vector(2)
let reads[0] = done_first + 2n
let reads[1] = done_second + 2n
let index = 0
while index < 2
  let at_time = reads[index]
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6 code7
    * mark a missing reading far below vss, since a low pin may ring a few uV under it
    let pin = -10
    meas tran pin find v($bit) at=$&at_time
    if pin < -5
      echo "wake_up: no reading of $bit"
      quit 1
    end
    if pin > half
      let codes[index] = codes[index] + weight
    end
    let weight = 2 * weight
  end
  let index = index + 1
end

* refuse clipped conversions
let clipped = (codes[0] lt 1) + (codes[0] gt 254) + (codes[1] lt 1) + (codes[1] gt 254)
if clipped > 0
  echo "wake_up: a code is clipped"
  quit 1
end

* the slave's level during each conversion
let level_first = -1
let level_second = -1
let level_time_first = first + 400n
let level_time_second = second + 400n
meas tran level_first find v(xjelscope.xchannel.level) at=$&level_time_first
meas tran level_second find v(xjelscope.xchannel.level) at=$&level_time_second
let missing = (level_first lt 0) + (level_second lt 0)
if missing > 0
  echo "wake_up: no slave reading"
  quit 1
end

let wake_up_us = settled * 1e6
let wake_up_code_difference = abs(codes[0] - codes[1])
let wake_up_level_difference_mv = 1000 * (level_first - level_second)
let code_first = codes[0]
let code_second = codes[1]
let servo_final_v = final
echo "wake_up_us = $&wake_up_us"
echo "wake_up_code_difference = $&wake_up_code_difference"
echo "wake_up_level_difference_mv = $&wake_up_level_difference_mv"
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "servo_final_v = $&servo_final_v"
.endc
.end
