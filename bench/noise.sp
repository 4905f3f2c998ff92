* jelscope sampled-noise estimate
.include $ROOT/netlist/channel.spice
.param vin=0.45
.option num_threads=1

* ngspice has no periodic noise analysis, so each sampled part is an estimate:
* the .noise output integrated over the band, on the circuit as it stands just
* before the switch opens. The default matrix solver stays, because KLU breaks .noise.

* The master and the mux only have a DC operating point while they hold, as
* their boost capacitors float while they track. The master's part is
* therefore taken as kT/C of its hold node, with C read from the node's
* admittance at 10 MHz while the master holds, and kT from a reference RC at
* the circuit's temperature. This assumes that the switch's channel adds no
* noise beyond its kT/C, as for a resistor.

* supply
Vdd vdd 0 {vdd}

* master holding: the capacitance of its hold node, sampler laid out flat
Ibias_master vdd ibias_master 10u
Xbias_master ibias_master vref_master i_ramp_master i_comp_master i_pfol_master i_servo_master vdd 0 bias
Vsource_master source_master 0 {vin}
Rsource_master source_master in_master 50
Vcal_master vcal_source_master 0 0.5
Rcal_master vcal_source_master vcal_master 1k
Vselect_master cal_master 0 0
Vstrobe_master strobe_master 0 0
Vhold_master hold_master 0 {vdd}
Vslave_master slave_track_master 0 {vdd}
Xmux_master in_master vcal_master cal_master hold_master sample_master vdd 0 calmux
Cw_sample_master sample_master 0 4f
Xmaster_master sample_master held_master strobe_master hold_master vdd 0 master_th
Cw_held_master held_master 0 3f
Xbuffer_master held_master follower_master vref_master replica_master vservo_master i_pfol_master vdd 0 buffer
Xservo_master replica_master vref_master vservo_master i_servo_master vdd 0 servo
Cw_replica_master replica_master 0 2f
Cw_vservo_master vservo_master 0 4f
Cw_follower_master follower_master 0 5f
Xslave_master follower_master level_master slave_track_master vdd 0 slave_th
Cw_level_master level_master 0 10f
Xcomparator_master ramp_master level_master out_master i_comp_master vdd 0 comparator
Vramp_reset_master ramp_reset_master 0 {vdd}
Vmode_master mode8_master 0 0
Xramp_master i_ramp_master ramp_reset_master mode8_master ramp_master vdd 0 ramp
Cw_ramp_master ramp_master 0 10f
Itest_master 0 held_master dc 0 ac 1

* reference RC for kT, its pole at 16 MHz well inside the band
Vreference reference_source 0 dc 0 ac 1
Rreference reference_source reference 100k
Creference reference 0 100f

* follower driving the tracking slave from a quiet held level: the follower's
* noise and the slave's kT/C
Ibias_hold vdd ibias_hold 10u
Xbias_hold ibias_hold vref_hold i_ramp_hold i_comp_hold i_pfol_hold i_servo_hold vdd 0 bias
Cw_vref_hold vref_hold 0 10f
Vheld_hold held_hold 0 dc {vin} ac 1
Xbuffer_hold held_hold follower_hold vref_hold replica_hold vservo_hold i_pfol_hold vdd 0 buffer
Xservo_hold replica_hold vref_hold vservo_hold i_servo_hold vdd 0 servo
Cw_replica_hold replica_hold 0 2f
Cw_vservo_hold vservo_hold 0 4f
Cw_follower_hold follower_hold 0 5f
Vslave_hold slave_track_hold 0 {vdd}
Xslave_hold follower_hold level_hold slave_track_hold vdd 0 slave_th
Cw_level_hold level_hold 0 10f
Xcomparator_hold ramp_hold level_hold out_hold i_comp_hold vdd 0 comparator
Vramp_reset_hold ramp_reset_hold 0 {vdd}
Vmode_hold mode8_hold 0 0
Xramp_hold i_ramp_hold ramp_reset_hold mode8_hold ramp_hold vdd 0 ramp
Cw_ramp_hold ramp_hold 0 10f

* slave alone from a quiet source: its own kT/C
* The slave is drawn and extracted, so its devices carry no schematic names to
* pick their parts out of the run above.
Ibias_quiet vdd ibias_quiet 10u
Xbias_quiet ibias_quiet vref_quiet i_ramp_quiet i_comp_quiet i_pfol_quiet i_servo_quiet vdd 0 bias
Vpfol_quiet vdd i_pfol_quiet 0
Vservo_quiet vdd i_servo_quiet 0
Cref_quiet vref_quiet 0 50f
Vquiet quiet 0 dc {vin} ac 1
Vslave_quiet slave_track_quiet 0 {vdd}
Xslave_quiet quiet level_quiet slave_track_quiet vdd 0 slave_th
Cw_level_quiet level_quiet 0 10f
Xcomparator_quiet ramp_quiet level_quiet out_quiet i_comp_quiet vdd 0 comparator
Vramp_reset_quiet ramp_reset_quiet 0 {vdd}
Vmode_quiet mode8_quiet 0 0
Xramp_quiet i_ramp_quiet ramp_reset_quiet mode8_quiet ramp_quiet vdd 0 ramp
Cw_ramp_quiet ramp_quiet 0 10f

* comparator at balance, both inputs through 50 ohm
Ibias_compare vdd ibias_compare 10u
Xbias_compare ibias_compare vref_compare i_ramp_compare i_comp_compare i_pfol_compare i_servo_compare vdd 0 bias
Vpfol_compare vdd i_pfol_compare 0
Vservo_compare vdd i_servo_compare 0
Cref_compare vref_compare 0 50f
Vramp_compare ramp_source_compare 0 dc {vin} ac 1
Rramp_compare ramp_source_compare ramp_compare 50
Vlevel_compare level_source_compare 0 {vin}
Rlevel_compare level_source_compare level_compare 50
Xcomparator_compare ramp_compare level_compare out_compare i_comp_compare vdd 0 comparator

.control
* band of every integral, Hz
let fstart = 1e3
let fstop = 1e11
set band = "dec 20 $&fstart $&fstop 1"

* preset the results, because a failed assignment keeps the old value
let follower_gain = -1
let comparator_gain = -1
let master_v = -1
let held_c = -1
let reference_v = -1
let hold_total_v = -1
let slave_v = -1
let resistor_body = -1
let resistor_head = -1
let comparator_v = -1

* take the follower's gain and the comparator's first-stage gain
op
echo "dc: held $&v(held_master) V, slave $&v(level_hold) V"
ac lin 1 1e5 1e5
let follower_gain = mag(v(level_hold)/v(held_hold))
let comparator_gain = mag(v(xcomparator_compare.first)/v(ramp_compare))

* read the hold node's capacitance from the test current's admittance
ac lin 1 1e7 1e7
let held_c = imag(1 / v(held_master)) / (2 * pi * 1e7)

* take the master's kT/C from the reference's
noise v(reference) vreference $band
let reference_v = onoise_total
if held_c gt 0
  let master_v = reference_v * sqrt(100e-15 / held_c)
end

* integrate the noise at the tracking slave, its input held quiet
noise v(level_hold) vheld_hold $band
let hold_total_v = onoise_total
* the five res_high_po units of the reference divider and its filter, body and head each
let resistor_body = sqrt(onoise_total_r.xbias_hold.xrrt1.rbody^2 + onoise_total_r.xbias_hold.xrrt2.rbody^2 + onoise_total_r.xbias_hold.xrrt3.rbody^2 + onoise_total_r.xbias_hold.xrrb.rbody^2 + onoise_total_r.xbias_hold.xrvf.rbody^2)
let resistor_head = sqrt(onoise_total_r.xbias_hold.xrrt1.rhead^2 + onoise_total_r.xbias_hold.xrrt2.rhead^2 + onoise_total_r.xbias_hold.xrrt3.rhead^2 + onoise_total_r.xbias_hold.xrrb.rhead^2 + onoise_total_r.xbias_hold.xrvf.rhead^2)

* integrate the slave's own noise
noise v(level_quiet) vquiet $band
let slave_v = onoise_total

* integrate the comparator's first-stage output
noise v(xcomparator_compare.first) vramp_compare $band
let comparator_v = onoise_total

* stop if any part is missing
let missing = (follower_gain lt 0) + (comparator_gain lt 0) + (master_v lt 0) + (hold_total_v lt 0)
let missing = missing + (slave_v lt 0) + (resistor_body lt 0) + (resistor_head lt 0) + (comparator_v lt 0)
let missing = missing + (held_c le 0) + (reference_v le 0)
if missing gt 0
  echo "error: $&missing noise parts missing"
  quit 1
end

* refer each part to the slave and add them as uncorrelated
let master_uv_rms = master_v * follower_gain * 1e6
let slave_uv_rms = slave_v * 1e6
let follower_uv_rms = sqrt(hold_total_v^2 - slave_v^2) * 1e6
let comparator_uv_rms = comparator_v / comparator_gain * 1e6
let noise_uv_rms = sqrt(master_uv_rms^2 + follower_uv_rms^2 + slave_uv_rms^2 + comparator_uv_rms^2)
let master_held_uv_rms = master_v * 1e6
let bias_resistor_uv_rms = sqrt(resistor_body^2 + resistor_head^2) * 1e6
let master_held_cap_ff = held_c * 1e15

* poly resistors must make noise, or the kit's resistor noise is off
if bias_resistor_uv_rms le 0
  echo "error: the bias block's res_high_po makes no noise at the slave"
  quit 1
end

echo "noise_uv_rms = $&noise_uv_rms"
echo "master_uv_rms = $&master_uv_rms"
echo "follower_uv_rms = $&follower_uv_rms"
echo "slave_uv_rms = $&slave_uv_rms"
echo "comparator_uv_rms = $&comparator_uv_rms"
echo "master_held_uv_rms = $&master_held_uv_rms"
echo "master_held_cap_ff = $&master_held_cap_ff"
echo "bias_resistor_uv_rms = $&bias_resistor_uv_rms"
echo "follower_gain = $&follower_gain"
echo "comparator_gain = $&comparator_gain"
.endc
.end
