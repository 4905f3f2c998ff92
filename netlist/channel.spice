* jelscope channel

* Wire loads are estimates at 0.1 fF/um of metal, each with its assumed
* length. The drawn blocks are extracted one by one, so the wires between
* them keep their estimates here.

.subckt sampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd vss
Xmux in vcal cal hold_request sample vdd vss calmux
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
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd vddd vss
Xchannel in vcal cal strobe hold_request slave_track ramp_reset mode8 comparator_out ibias vdd vss channel

* sequencer pins
* The bridges stand for the logic's internal nets. Each output then passes the
* two inverters of a standard-cell buffer on vddd, so the logic draws its
* current from its own supply and its outputs swing to vddd.
Ainputs [clk rst_n strobe mode8 ramp_half comparator_out]
+ [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d] pin_in
Asequencer [clk_d rst_n_d strobe_d mode8_d ramp_half_d comparator_d]
+ [hold_d slave_track_d ramp_reset_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ sequencer
Aoutputs [hold_d slave_track_d ramp_reset_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [hold_core slave_track_core ramp_reset_core done_core code7_core code6_core code5_core code4_core code3_core code2_core code1_core code0_core] pin_out
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim"] delay=50p
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Xhold_pin hold_core hold_request vddd vss logic_pin
Xslave_track_pin slave_track_core slave_track vddd vss logic_pin
Xramp_reset_pin ramp_reset_core ramp_reset vddd vss logic_pin
Xdone_pin done_core done vddd vss logic_pin
Xcode7_pin code7_core code7 vddd vss logic_pin
Xcode6_pin code6_core code6 vddd vss logic_pin
Xcode5_pin code5_core code5 vddd vss logic_pin
Xcode4_pin code4_core code4 vddd vss logic_pin
Xcode3_pin code3_core code3 vddd vss logic_pin
Xcode2_pin code2_core code2 vddd vss logic_pin
Xcode1_pin code1_core code1 vddd vss logic_pin
Xcode0_pin code0_core code0 vddd vss logic_pin
Cw_hold_request hold_request vss 5f $ 50 um, sequencer to the master gate
Cw_slave_track slave_track vss 5f $ 50 um, sequencer to the slave drivers
Cw_ramp_reset ramp_reset vss 5f $ 50 um, sequencer to the ramp reset
.ends jelscope

* Output stage of a logic pin, two inverters on vddd
.subckt logic_pin in out vddd vss
XMN1 middle in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter of a small buffer cell
XMP1 middle in vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ balanced against the nfet
XMN2 out middle vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output stage drives 50 um of wire and a block's gates in about 0.1 ns
XMP2 out middle vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the nfet
.ends logic_pin
