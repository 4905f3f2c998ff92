* jelscope slave settling against the sequencer's shortest opening
.include $ROOT/netlist/channel.spice
.option num_threads=1

* Each strobe rises 0.2 ns before a clock edge, the phase at which the
* synchroniser catches it soonest, so the sequencer opens the slave as
* early as it ever does. The master holds for the first 20 ns, so that the
* boost capacitors charge, and then tracks until the first strobe.
.param precharge=20n s1=204.8n s2=1104.8n

* supplies, bias and reset
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias
* The sequencer holds for 8 clocks after reset and tracks for 5 before a
* strobe can arm, so reset ends more than 16 clocks before the first strobe.
Vreset reset_source 0 PWL(0 0 40n 0 40.1n {vdd})
Rreset reset_source rst_n 50

* 100 MHz clock, rising through vdd/2 at 5.05 ns + k x 10 ns
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclock clock_source clk 50

* 40 ns strobes
Vstrobe strobe_source 0 PWL(0 0
+ {s1} 0 {s1+0.1n} {vdd} {s1+40n} {vdd} {s1+40.1n} 0
+ {s2} 0 {s2+0.1n} {vdd} {s2+40n} {vdd} {s2+40.1n} 0)
Rstrobe strobe_source strobe 50

* in steps across the whole range 5 ns before each strobe
Vin in_source 0 PWL(0 0.75 {s1-5n} 0.75 {s1-4.9n} 0.2 {s2-5n} 0.2 {s2-4.9n} 0.75)
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* The master holds for 400 ns after each strobe and the slave keeps tracking,
* so the slave's final level is read before the master lets go.
Vhold hold_source 0 PWL(0 {vdd} {precharge} {vdd} {precharge+0.1n} 0
+ {s1+20n} 0 {s1+20.1n} {vdd} {s1+400n} {vdd} {s1+400.1n} 0
+ {s2+20n} 0 {s2+20.1n} {vdd} {s2+400n} {vdd} {s2+400.1n} 0)
Rhold hold_source hold_request 50
Vtrack track_source 0 {vdd}
Rtrack track_source slave_track 50
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_level level 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator

* ramp held in reset
Vramp_reset ramp_reset 0 {vdd}
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f

* sequencer in 6-bit mode for the opening time; the comparator stays low,
* so each conversion runs its full 64 counts
Vmode mode8 0 0
Vhalf ramp_half 0 0
Vflip comparator_low 0 0
Ainputs [clk rst_n strobe mode8 ramp_half comparator_low]
+ [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d] pin_in
Asequencer [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d]
+ [hold_d open_d reset_d done_d c7 c6 c5 c4 c3 c2 c1 c0] sequencer
Aoutputs [hold_d open_d] [sequencer_hold sequencer_track] pin_out
Csequencer_hold sequencer_hold 0 5f
Csequencer_track sequencer_track 0 5f
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim"] delay=50p
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

.control
set wr_singlescale
set wr_vecnames
save strobe hold_request sequencer_track xsampler.held level
tran 0.1n 1.53u 0 0.5n
let strobe = v(strobe)
let hold = v(hold_request)
let sequencer_track = v(sequencer_track)
let held = v(xsampler.held)
let slave = v(level)
wrdata settle.txt strobe hold sequencer_track held slave
.endc
.end
