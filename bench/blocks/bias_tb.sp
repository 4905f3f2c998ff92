Bias block testbench

.option num_threads=1

* Supply, bench current and block ammeter
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
vblock vdd vdd_bias 0
xbias ibias vref i_ramp i_comp i_pfol i_servo vdd_bias 0 bias

* Receiving diodes with ammeters, sized as in the ramp, comparator and buffer
vram vdd ramp_top 0
xdram ramp_dio ramp_dio ramp_top vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrram ramp_dio i_ramp 0 sky130_fd_pr__res_high_po w=0.35 l=55.7

vcom vdd comp_top 0
xdcom i_comp i_comp comp_top vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

vpfo vdd pfol_top 0
xdpfo i_pfol i_pfol pfol_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vser vdd servo_top 0
xdser i_servo i_servo servo_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate load on vref
cgate vref 0 50f

* Second copy for the sink compliance sweep
vsupply2 vdd2 0 {vdd}
ibench2 vdd2 ibias2 10u
xcheck ibias2 vref2 probe comp2 pfol2 servo2 vdd2 0 bias
vprobe probe 0 1
vc2 vdd2 comp2 0
vp2 vdd2 pfol2 0
vs2 vdd2 servo2 0

.control
save v(vref) v(i_ramp) v(i_comp) i(vram) i(vcom) i(vpfo) i(vser) i(vblock) i(vprobe) v(vdd)

* Read the operating point
op
let vref_v = v(vref)
let i_ramp_ua = i(vram) * 1e6
let i_comp_ua = i(vcom) * 1e6
let i_pfol_ua = i(vpfo) * 1e6
let i_servo_ua = i(vser) * 1e6
let ramp_pin_v = v(i_ramp)
let comp_pin_v = v(i_comp)
let idd_ua = i(vblock) * 1e6
let total_ua = idd_ua + 10 + i_ramp_ua + i_comp_ua + i_pfol_ua + i_servo_ua
echo "vref_v = $&vref_v"
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_comp_ua = $&i_comp_ua"
echo "i_pfol_ua = $&i_pfol_ua"
echo "i_servo_ua = $&i_servo_ua"
echo "ramp_pin_v = $&ramp_pin_v"
echo "comp_pin_v = $&comp_pin_v"
echo "idd_ua = $&idd_ua"
echo "total_ua = $&total_ua"

* Step the supply by 0.1 V each way for the vref slope
let supply = v(vdd)
let low = supply - 0.1
let high = supply + 0.1
set low = "$&low"
set high = "$&high"
set top = "$&supply"
dc vsupply $low $high 0.1
let vref_slope_mv_per_v = (v(vref)[2] - v(vref)[0]) / 0.2 * 1000
echo "vref_slope_mv_per_v = $&vref_slope_mv_per_v"

* Sweep one sink from 0.35 V to vdd
dc vprobe 0.35 $top 0.01
let isink = -i(vprobe) * 1e6
let sink_low_ua = -1
let sink_top_ua = -1
meas dc sink_low_ua find isink at=0.35
meas dc sink_top_ua find isink at=$top
if sink_low_ua < 0 | sink_top_ua < 0
  echo "measure failed: sink sweep"
  quit 1
end
let sink_spread_pct = (sink_top_ua - sink_low_ua) / sink_low_ua * 100
echo "sink_spread_pct = $&sink_spread_pct"
.endc

.end
