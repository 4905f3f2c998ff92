* jelscope calibrated 6-bit error
.include $ROOT/netlist/channel.spice
.option num_threads=1

* strobe times: four calibration conversions, then three test levels
.param first=203.3n period=900n
.param t0={first} t1={first+period} t2={first+2*period} t3={first+3*period}
.param t4={first+4*period} t5={first+5*period} t6={first+6*period}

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

* 40 ns strobes every 900 ns, the eighth after the end of the run
Vstrobe strobe_source 0 PULSE(0 {vdd} {first} 100p 100p 40n {period})
Rstrobe strobe_source strobe 50

* calibration levels 0.3 and 0.7 V
Vcal vcal_source 0 PWL(0 0.3 {t2-150n} 0.3 {t2-149.9n} 0.7)
Rcal vcal_source vcal 1k
Vselect select_source 0 PWL(0 {vdd} {t4-150n} {vdd} {t4-149.9n} 0)
Rselect select_source cal 50
Vhalf half_source 0 PWL(0 0 {t1-150n} 0 {t1-149.9n} {vdd} {t2-150n} {vdd} {t2-149.9n} 0
+ {t3-150n} 0 {t3-149.9n} {vdd} {t4-150n} {vdd} {t4-149.9n} 0)
Rhalf half_source ramp_half 50

* test levels 0.2, 0.5 and 0.75 V, each reached from the far end of the
* range 5 ns before its strobe, so the slave must slew the whole way
Vin in_source 0 PWL(0 0.45
+ {t4-150n} 0.45 {t4-149.9n} 0.75 {t4-5n} 0.75 {t4-4.9n} 0.2
+ {t5-150n} 0.2 {t5-5n} 0.2 {t5-4.9n} 0.5
+ {t6-150n} 0.5 {t6-149.9n} 0.2 {t6-5n} 0.2 {t6-4.9n} 0.75)
Rin in_source in 50

* 6-bit mode
Vmode mode_source 0 0
Rmode mode_source mode8 50

Xjelscope in vcal cal strobe clk rst_n mode8 ramp_half ibias
+ code7 code6 code5 code4 code3 code2 code1 code0 done_pin vdd vddd 0 jelscope

.control
set wr_singlescale
set wr_vecnames
save done_pin code0 code1 code2 code3 code4 code5 code6 code7 vdd
tran 0.2n 6.44u 0 1n
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7))/v(vdd)
let done = v(done_pin)
wrdata conversions.txt done code
.endc
.end
