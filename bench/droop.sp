* jelscope slave droop
.include $ROOT/netlist/channel.spice
.option num_threads=1

* two 8-bit conversions, at the bottom and the top of the range
.param first=203.3n period=2850n
.param t0={first} t1={first+period}

* supplies, bias and reset
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Ibias vdd ibias 10u
* The sequencer holds for 8 clocks after reset and tracks for 5 before a
* strobe can arm, so reset ends more than 16 clocks before the first strobe.
Vreset reset_source 0 PWL(0 0 40n 0 40.1n {vdd})
Rreset reset_source rst_n 50

* 100 MHz clock
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclock clock_source clk 50

* 40 ns strobes
Vstrobe strobe_source 0 PULSE(0 {vdd} {first} 100p 100p 40n {period})
Rstrobe strobe_source strobe 50

* 0.2 V, then 0.75 V through 50 ohm
Vin in_source 0 PWL(0 0.2 {t1-150n} 0.2 {t1-149.9n} 0.75)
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
set wr_singlescale
set wr_vecnames
save xjelscope.slave_track xjelscope.comparator_out xjelscope.xchannel.level
tran 0.2n 5.9u 0 1n
let slave_track = v(xjelscope.slave_track)
let comparator_out = v(xjelscope.comparator_out)
let slave = v(xjelscope.xchannel.level)
wrdata droop.txt slave_track comparator_out slave
.endc
.end
