* jelscope supply current
.include $ROOT/netlist/channel.spice
.option num_threads=1

* one 8-bit conversion after 400 ns of idle
.param first=403.3n

* supplies, bias and reset
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Ibias vdd ibias 10u
Vreset reset_source 0 PWL(0 0 50n 0 50.1n {vdd})
Rreset reset_source rst_n 50

* 100 MHz clock
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclock clock_source clk 50

* one 40 ns strobe
Vstrobe strobe_source 0 PWL(0 0 {first} 0 {first+0.1n} {vdd} {first+40n} {vdd} {first+40.1n} 0)
Rstrobe strobe_source strobe 50

* mid-range level through 50 ohm
Vin in_source 0 0.475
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

* The bench's ibias is drawn from vdd, so the figure includes it.
.control
save vdd#branch done_pin
tran 0.2n 3.3u 0 1n
* idle after the precharge that follows reset
meas tran idle_a avg vdd#branch from=150n to=400n
meas tran done_at when v(done_pin)=0.9 rise=1
meas tran convert_a avg vdd#branch from=403.3n to=done_at
let idd_ua = -convert_a*1e6
let idle_ua = -idle_a*1e6
let conversion_ns = (done_at - 403.3e-9)*1e9
echo "idd_ua = $&idd_ua"
echo "idle_ua = $&idle_ua"
echo "conversion_ns = $&conversion_ns"
.endc
.end
