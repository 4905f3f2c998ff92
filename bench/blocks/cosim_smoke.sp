sequencer d_cosim smoke test, one 6-bit conversion
.option num_threads=1

* Sequencer under Icarus
* dac_bridge has no delay parameter, so the 50 ps output delay is d_cosim's.
* Build the image first, because ngspice only warns when it is missing and
* the run then stalls.
.model sequencer_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sequencer_cosim"] delay=50p

* Standard-cell pin bridges
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)

* Clock at 100 MHz, edges crossing vdd/2 at 10.05 ns + k x 10 ns
vclk clk_source 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
rclk clk_source clk 100
cclk clk 0 5f

* Release reset between clock edges
* hold_request is high through reset and falls on the 8th clock edge after
* it, near 100.2 ns. A strobe can arm once the master has tracked for 5 more.
vrst rst_source 0 PWL(0 0 25n 0 25.1n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 5f

* Raise a 40 ns strobe 0.1 ns after a clock edge, the worst phase, 165 ns
* after reset
vstrobe strobe_source 0 PWL(0 0 190.1n 0 190.2n {vdd} 230.1n {vdd} 230.2n 0)
rstrobe strobe_source strobe 100
cstrobe strobe 0 5f

* Select 6-bit mode and release on the rising edge
vmode8 mode8_source 0 0
rmode8 mode8_source mode8 1k
cmode8 mode8 0 5f
vhalf half_source 0 0
rhalf half_source ramp_half 1k
chalf ramp_half 0 5f

* Stand in for the comparator
* ramp_reset falls near 350.2 ns. comparator_out crosses vdd/2 at 553.15 ns,
* 20.3 clocks later, and falls again after done. The two synchroniser stages
* add 2 counts, so the code must be 22.
vcomparator comparator_source 0 PWL(0 0 553.1n 0 553.2n {vdd} 1020n {vdd} 1020.1n 0)
rcomparator comparator_source comparator_out 1k
ccomparator comparator_out 0 5f

* Bridge the inputs
ain [clk rst_n strobe mode8 ramp_half comparator_out]
+ [d_clk d_rst_n d_strobe d_mode8 d_ramp_half d_comparator_out] pin_in

* The first node of each list is the vector's MSB (dig_in[5], dig_out[11])
asequencer [d_clk d_rst_n d_strobe d_mode8 d_ramp_half d_comparator_out]
+ [d_hold_request d_slave_track d_ramp_reset d_done
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sequencer_model

* Bridge the outputs
aout [d_hold_request d_slave_track d_ramp_reset d_done
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [hold_request slave_track ramp_reset done
+ code7 code6 code5 code4 code3 code2 code1 code0] pin_out

* Load the outputs with their drivers' gates
chold hold_request 0 10f
cslave slave_track 0 10f
cramp ramp_reset 0 10f
cdone done 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

* Pass the logic threshold to the control script
.csparam half = {vdd/2}

.control
save clk rst_n strobe hold_request slave_track ramp_reset done code7 code6 code5 code4 code3 code2 code1 code0
tran 10p 1100n

* Preset every result, because a failed measure keeps its old value
let t_reset_rise = -1
let t_precharge_end = -1
let t_strobe_rise = -1
let t_strobe_fall = -1
let t_hold_rise = -1
let t_hold_fall = -1
let t_slave_fall = -1
let t_ramp_fall = -1
let t_done_rise = -1
let t_done_fall = -1
let bit7 = -1
let bit6 = -1
let bit5 = -1
let bit4 = -1
let bit3 = -1
let bit2 = -1
let bit1 = -1
let bit0 = -1

* Measure the sequence, with the precharge as the first fall of hold_request
meas tran t_reset_rise when v(rst_n)=$&half rise=1
meas tran t_precharge_end when v(hold_request)=$&half fall=1
meas tran t_strobe_rise when v(strobe)=$&half rise=1
meas tran t_strobe_fall when v(strobe)=$&half fall=1
meas tran t_hold_rise when v(hold_request)=$&half rise=1 from=$&t_precharge_end
meas tran t_hold_fall when v(hold_request)=$&half fall=2
meas tran t_slave_fall when v(slave_track)=$&half fall=1
meas tran t_ramp_fall when v(ramp_reset)=$&half fall=1
meas tran t_done_rise when v(done)=$&half rise=1
meas tran t_done_fall when v(done)=$&half fall=1

* Read the code as done falls, one clock after the latch
meas tran bit7 find v(code7) when v(done)=$&half fall=1
meas tran bit6 find v(code6) when v(done)=$&half fall=1
meas tran bit5 find v(code5) when v(done)=$&half fall=1
meas tran bit4 find v(code4) when v(done)=$&half fall=1
meas tran bit3 find v(code3) when v(done)=$&half fall=1
meas tran bit2 find v(code2) when v(done)=$&half fall=1
meas tran bit1 find v(code1) when v(done)=$&half fall=1
meas tran bit0 find v(code0) when v(done)=$&half fall=1

* Stop if any measure failed
let missing = (t_reset_rise lt 0) + (t_precharge_end lt 0)
let missing = missing + (t_strobe_rise lt 0) + (t_strobe_fall lt 0) + (t_hold_rise lt 0)
let missing = missing + (t_hold_fall lt 0) + (t_slave_fall lt 0) + (t_ramp_fall lt 0)
let missing = missing + (t_done_rise lt 0) + (t_done_fall lt 0)
let missing = missing + (bit7 lt 0) + (bit6 lt 0) + (bit5 lt 0) + (bit4 lt 0)
let missing = missing + (bit3 lt 0) + (bit2 lt 0) + (bit1 lt 0) + (bit0 lt 0)
if missing gt 0
  echo "error: $&missing measures failed, the sequencer did not run"
  quit 1
end

* Report the code and the timing in ns
let code_at_done = 128*(bit7 gt half) + 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half)
let code_at_done = code_at_done + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let precharge_ns = (t_precharge_end - t_reset_rise)*1e9
let strobe_after_reset_ns = (t_strobe_rise - t_reset_rise)*1e9
let hold_delay_ns = (t_hold_rise - t_strobe_rise)*1e9
let hold_overlap_ns = (t_strobe_fall - t_hold_rise)*1e9
let settle_ns = (t_slave_fall - t_hold_rise)*1e9
let release_ns = (t_ramp_fall - t_slave_fall)*1e9
let count_ns = (t_done_rise - t_ramp_fall)*1e9
let done_width_ns = (t_done_fall - t_done_rise)*1e9
let conversion_ns = (t_done_fall - t_strobe_rise)*1e9
print code_at_done
print precharge_ns strobe_after_reset_ns
print hold_delay_ns hold_overlap_ns settle_ns release_ns count_ns done_width_ns conversion_ns
.endc

.end
