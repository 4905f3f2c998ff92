* jelscope model check: transistor conversions
.include $ROOT/netlist/channel.spice
.include schedule.spice
.option num_threads=1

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

* strobes, levels and pins from the schedule
Rstrobe strobe_source strobe 50
Rin in_source in 50
Rcal vcal_source vcal 1k
Rselect select_source cal 50
Rhalf half_source ramp_half 50
Rmode mode_source mode8 50

Xjelscope in vcal cal strobe clk rst_n mode8 ramp_half ibias
+ code7 code6 code5 code4 code3 code2 code1 code0 done_pin vdd vddd 0 jelscope

.control
set wr_singlescale
set wr_vecnames
save done_pin code0 code1 code2 code3 code4 code5 code6 code7 vdd
run
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7))/v(vdd)
let done = v(done_pin)
wrdata conversions.txt done code
.endc
.end
