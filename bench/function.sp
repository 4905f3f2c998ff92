* jelscope function
.include $ROOT/netlist/channel.spice
.option num_threads=1

* strobe times: three 6-bit conversions, then three 8-bit ones
.param first=203.3n period6=900n period8=2850n
.param t0={first} t1={first+period6} t2={first+2*period6}
.param t3={first+3*period6+200n} t4={t3+period8} t5={t3+2*period8}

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
Vstrobe strobe_source 0 PWL(0 0
+ {t0} 0 {t0+0.1n} {vdd} {t0+40n} {vdd} {t0+40.1n} 0
+ {t1} 0 {t1+0.1n} {vdd} {t1+40n} {vdd} {t1+40.1n} 0
+ {t2} 0 {t2+0.1n} {vdd} {t2+40n} {vdd} {t2+40.1n} 0
+ {t3} 0 {t3+0.1n} {vdd} {t3+40n} {vdd} {t3+40.1n} 0
+ {t4} 0 {t4+0.1n} {vdd} {t4+40n} {vdd} {t4+40.1n} 0
+ {t5} 0 {t5+0.1n} {vdd} {t5+40n} {vdd} {t5+40.1n} 0)
Rstrobe strobe_source strobe 50

* levels 0.2, 0.475 and 0.75 V through 50 ohm, each set while the master tracks
Vin in_source 0 PWL(0 0.2
+ {t1-150n} 0.2 {t1-149.9n} 0.475 {t2-150n} 0.475 {t2-149.9n} 0.75
+ {t3-150n} 0.75 {t3-149.9n} 0.2 {t4-150n} 0.2 {t4-149.9n} 0.475
+ {t5-150n} 0.475 {t5-149.9n} 0.75)
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k

* static pins; 8-bit mode after the third conversion
Vselect select_source 0 0
Rselect select_source cal 50
Vmode mode_source 0 PWL(0 0 {t3-150n} 0 {t3-149.9n} {vdd})
Rmode mode_source mode8 50
Vhalf half_source 0 0
Rhalf half_source ramp_half 50

Xjelscope in vcal cal strobe clk rst_n mode8 ramp_half ibias
+ code7 code6 code5 code4 code3 code2 code1 code0 done_pin vdd vddd 0 jelscope

.control
set wr_singlescale
set wr_vecnames
save done_pin code0 code1 code2 code3 code4 code5 code6 code7 vdd
tran 0.2n 11.66u 0 1n
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7))/v(vdd)
let done = v(done_pin)
wrdata conversions.txt done code
.endc
.end
