* jelscope channel

* Wire loads are estimates at 0.1 fF/um of metal, each with its assumed
* length. The drawn blocks are extracted one by one, so the wires between
* them keep their estimates here.

.subckt sampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd vss
Xmux in vcal cal sample vdd vss calmux
Cw_sample sample vss 4f $ 40 um, mux to master switch
Xmaster sample held strobe hold_request vdd vss master_th
Cw_held held vss 3f $ 30 um, hold node to the follower gates
Xbuffer held follower vref replica vservo i_pfol vdd vss buffer
Xservo replica vref vservo i_servo vdd vss servo
Cw_replica replica vss 2f $ 20 um, replica output to the servo
Cw_vservo vservo vss 4f $ 40 um, servo output to the sinks
Cw_follower follower vss 5f $ 50 um, follower output to the slave gate
Xslave follower level slave_track vdd vss slave_th
.ends sampler

.subckt channel in vcal cal strobe hold_request slave_track ramp_reset mode8 comparator_out ibias vdd vss
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd vss bias
Cw_vref vref vss 10f $ 100 um, reference across to the buffer
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd vss sampler
Cw_level level vss 10f $ 100 um, slave hold node to the comparator
Xramp i_ramp ramp_reset mode8 ramp vdd vss ramp
Cw_ramp ramp vss 10f $ 100 um, ramp to the comparator
Xcomparator ramp level comparator_out i_comp vdd vss comparator
Cw_comparator_out comparator_out vss 10f $ 100 um, comparator output to the sequencer
.ends channel

.subckt jelscope in vcal cal strobe clk rst_n mode8 ramp_half ibias
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss
Xchannel in vcal cal strobe hold_request slave_track ramp_reset mode8 comparator_out ibias vdd vss channel

* sequencer pins
Ainputs [clk rst_n strobe mode8 ramp_half comparator_out]
+ [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d] pin_in
Asequencer [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d]
+ [hold_d slave_track_d ramp_reset_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ sequencer
Aoutputs [hold_d slave_track_d ramp_reset_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [hold_request slave_track ramp_reset done code7 code6 code5 code4 code3 code2 code1 code0] pin_out
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim"] delay=50p
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Cw_hold_request hold_request vss 5f $ 50 um, sequencer to the master gate
Cw_slave_track slave_track vss 5f $ 50 um, sequencer to the slave drivers
Cw_ramp_reset ramp_reset vss 5f $ 50 um, sequencer to the ramp reset
.ends jelscope
