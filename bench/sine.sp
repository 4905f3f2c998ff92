* jelscope 100 MHz sine at eight phases
.include $ROOT/netlist/channel.spice
.option num_threads=1

* calibration strobes every 900 ns, then one strobe a period, each 1.25 ns
* later in the sine than the one before
.param first=203.3n period=900n step=1.25n
.param t0={first} t1={first+period} t2={first+2*period} t3={first+3*period}
.param s0={first+4*period} s1={s0+period+step} s2={s0+2*period+2*step}
.param s3={s0+3*period+3*step} s4={s0+4*period+4*step} s5={s0+5*period+5*step}
.param s6={s0+6*period+6*step} s7={s0+7*period+7*step}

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
+ {s0} 0 {s0+0.1n} {vdd} {s0+40n} {vdd} {s0+40.1n} 0
+ {s1} 0 {s1+0.1n} {vdd} {s1+40n} {vdd} {s1+40.1n} 0
+ {s2} 0 {s2+0.1n} {vdd} {s2+40n} {vdd} {s2+40.1n} 0
+ {s3} 0 {s3+0.1n} {vdd} {s3+40n} {vdd} {s3+40.1n} 0
+ {s4} 0 {s4+0.1n} {vdd} {s4+40n} {vdd} {s4+40.1n} 0
+ {s5} 0 {s5+0.1n} {vdd} {s5+40n} {vdd} {s5+40.1n} 0
+ {s6} 0 {s6+0.1n} {vdd} {s6+40n} {vdd} {s6+40.1n} 0
+ {s7} 0 {s7+0.1n} {vdd} {s7+40n} {vdd} {s7+40.1n} 0)
Rstrobe strobe_source strobe 50

* calibration at 0.3 and 0.7 V, both clock phases
Vcal vcal_source 0 PWL(0 0.3 {t2-150n} 0.3 {t2-149.9n} 0.7)
Rcal vcal_source vcal 1k
Vselect select_source 0 PWL(0 {vdd} {s0-150n} {vdd} {s0-149.9n} 0)
Rselect select_source cal 50
Vhalf half_source 0 PWL(0 0 {t1-150n} 0 {t1-149.9n} {vdd} {t2-150n} {vdd} {t2-149.9n} 0
+ {t3-150n} 0 {t3-149.9n} {vdd} {s0-150n} {vdd} {s0-149.9n} 0)
Rhalf half_source ramp_half 50

* 100 MHz, 0.4 V peak-to-peak sine at 0.45 V through 50 ohm
Vin in_source 0 SIN(0.45 0.2 100Meg)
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
tran 0.05n 10.95u 0 0.1n
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7))/v(vdd)
let done = v(done_pin)
wrdata conversions.txt done code
.endc
.end
