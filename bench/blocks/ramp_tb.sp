Ramp generator testbench

.option num_threads=1

* Supply, bench current and bias
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
vpfol vdd i_pfol 0
vservo vdd i_servo 0
cvref vref 0 50f

* A 6-bit conversion, a mode change, then an 8-bit conversion, with 1 kohm logic drive
vreset reset_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 786n 0 786.1n {vdd} 1000n {vdd} 1000.1n 0 3743n 0 3743.1n {vdd})
rreset reset_src ramp_reset 1k
vmode mode_src 0 pwl(0 0 900n 0 900.1n {vdd})
rmode mode_src mode8 1k

* Ramp with its own supply ammeter
vramp vdd vdd_ramp 0
xramp i_ramp ramp_reset mode8 ramp vdd_ramp 0 ramp

* Comparator load at mid-range
vlevel level_src 0 0.45
rlevel level_src level 100meg
xhold level 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcomp ramp level out i_comp vdd 0 comparator
cwire out 0 10f

.control
save v(ramp) v(ramp_reset) v(vdd) i(vramp)
tran 0.5n 3850n 0 2n
let half = v(vdd)[0] / 2
let failed = 0

* Find the release and reset edges
let release6 = -1
let reset6 = -1
let release8 = -1
let reset8 = -1
meas tran release6 when v(ramp_reset)=$&half fall=1
meas tran reset6 when v(ramp_reset)=$&half rise=1
meas tran release8 when v(ramp_reset)=$&half fall=2
meas tran reset8 when v(ramp_reset)=$&half rise=2
if release6 < 0 | reset6 < 0 | release8 < 0 | reset8 < 0
  echo "measure failed: reset edges"
  quit 1
end

* Time the reset from about 1.2 V to under 1 mV
let top6 = -1
let clear6 = -1
let clear8 = -1
let hold6 = -10
let hold8 = -10
let before6 = release6 - 2e-9
let before8 = release8 - 2e-9
meas tran top6 find v(ramp) at=$&reset6
meas tran clear6 when v(ramp)=1e-3 fall=1 td=$&reset6
meas tran clear8 when v(ramp)=1e-3 fall=1 td=$&reset8
meas tran hold6 find v(ramp) at=$&before6
meas tran hold8 find v(ramp) at=$&before8
if top6 < 0 | clear6 < 0 | clear8 < 0 | hold6 < -5 | hold8 < -5
  echo "measure failed: reset time"
  quit 1
end
let reset_ns = max(clear6 - reset6, clear8 - reset8) * 1e9
let reset_from_v = top6
let hold_mv = max(abs(hold6), abs(hold8)) * 1000

* Take the supply current while ramping in each mode
let idd6 = -1
let idd8 = -1
let mid6 = release6 + 100e-9
let end6 = reset6 - 100e-9
let mid8 = release8 + 100e-9
let end8 = reset8 - 100e-9
meas tran idd6 avg i(vramp) from=$&mid6 to=$&end6
meas tran idd8 avg i(vramp) from=$&mid8 to=$&end8
if idd6 < 0 | idd8 < 0
  echo "measure failed: supply current"
  quit 1
end
let idd6_ua = idd6 * 1e6
let idd8_ua = idd8 * 1e6
echo "hold_mv = $&hold_mv"
echo "reset_ns = $&reset_ns"
echo "reset_from_v = $&reset_from_v"
echo "idd6_ua = $&idd6_ua"
echo "idd8_ua = $&idd8_ua"

* Fit a line to each ramp over 0.05 to 0.9 V
set r6 = "$&release6"
set s6 = "$&reset6"
set r8 = "$&release8"
set s8 = "$&reset8"
linearize v(ramp)
let t = time
let v = v(ramp)
let in6 = (t gt $r6) & (t lt $s6) & (v gt 0.05) & (v lt 0.9)
let in8 = (t gt $r8) & (t lt $s8) & (v gt 0.05) & (v lt 0.9)
if mean(in6) = 0 | mean(in8) = 0
  echo "measure failed: no ramp between 0.05 and 0.9 V"
  quit 1
end
let tmid6 = mean(in6 * t) / mean(in6)
let vmid6 = mean(in6 * v) / mean(in6)
let fit6 = mean(in6 * (t - tmid6) * (v - vmid6)) / mean(in6 * (t - tmid6)^2)
let tmid8 = mean(in8 * t) / mean(in8)
let vmid8 = mean(in8 * v) / mean(in8)
let fit8 = mean(in8 * (t - tmid8) * (v - vmid8)) / mean(in8 * (t - tmid8)^2)

let slope6_v_per_us = fit6 * 1e-6
let slope8_v_per_us = fit8 * 1e-6
let ratio = fit6 / fit8
let bow6_mv = vecmax(in6 * abs(v - vmid6 - fit6 * (t - tmid6))) * 1000
let bow8_mv = vecmax(in8 * abs(v - vmid8 - fit8 * (t - tmid8))) * 1000
let start6_mv = (vmid6 + fit6 * ($r6 - tmid6)) * 1000
let start8_mv = (vmid8 + fit8 * ($r8 - tmid8)) * 1000

echo "slope6_v_per_us = $&slope6_v_per_us"
echo "slope8_v_per_us = $&slope8_v_per_us"
echo "ratio = $&ratio"
echo "bow6_mv = $&bow6_mv"
echo "bow8_mv = $&bow8_mv"
echo "start6_mv = $&start6_mv"
echo "start8_mv = $&start8_mv"

* Read each fitted line where the count runs out after the latency of about 3 counts
let reach6_v = vmid6 + fit6 * ($r6 + 610e-9 - tmid6)
let reach8_v = vmid8 + fit8 * ($r8 + 2530e-9 - tmid8)
echo "reach6_v = $&reach6_v"
echo "reach8_v = $&reach8_v"
.endc

.end
