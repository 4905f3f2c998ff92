* jelscope slave window against the converted range
.include $ROOT/netlist/channel.spice
.param vin=0.2
.option num_threads=1

* Conversion steps as the sequencer times them: the slave opens 140 ns after
* the strobe and the ramp is released one clock later. The run holds for its
* first 20 ns, so that the boost capacitors charge, and tracks for 280 ns
* before the strobe, long enough for the slave to settle.
.param precharge=20n strobe=300n track_end=440n release=450n

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* probed node through 50 ohm
Vin in_source 0 {vin}
Rin in_source in 50
Vcal vcal_source 0 0.5
Rcal vcal_source vcal 1k
Vselect select_source 0 0
Rselect select_source cal 50

* strobe, hold_request, slave_track and ramp_reset as the sequencer drives
* them, after the precharge
Vstrobe strobe_source 0 PWL(0 0 {strobe} 0 {strobe+0.1n} {vdd} {strobe+40n} {vdd} {strobe+40.1n} 0)
Rstrobe strobe_source strobe 50
Vhold hold_source 0 PWL(0 {vdd} {precharge} {vdd} {precharge+0.1n} 0 {strobe+20n} 0 {strobe+20.1n} {vdd})
Rhold hold_source hold_request 50
Vtrack track_source 0 PWL(0 {vdd} {track_end} {vdd} {track_end+0.1n} 0)
Rtrack track_source slave_track 50
Vreset reset_source 0 PWL(0 {vdd} {release} {vdd} {release+0.1n} 0)
Rreset reset_source ramp_reset 50
Vmode mode_source 0 0
Rmode mode_source mode8 50

* sampler, ramp and comparator as in the channel
Xsampler in vcal cal strobe hold_request slave_track level vref i_pfol i_servo vdd 0 sampler
Cw_vref vref 0 10f
Cw_level level 0 10f
Xramp i_ramp ramp_reset mode8 ramp vdd 0 ramp
Cw_ramp ramp 0 10f
Xcomparator ramp level comparator_out i_comp vdd 0 comparator
Cw_comparator_out comparator_out 0 10f

.control
save level ramp comparator_out
let half = 0
let failed = 0
let window = vector(2)
let range_low = -1
let range_high = -1

* convert each end of the input range; the mismatch draw stays the same
let slot = 0
foreach level 0.2 0.75
  alterparam vin = $level
  reset
  tran 0.1n 1110n 0 0.5n
  let half = v(vdd)[0] / 2

  * read the held level, the crossing and the flip
  let held = -1
  let start = -1
  let crossed = -1
  let flipped = -1
  meas tran held find v(level) at=449n
  meas tran start find v(ramp) at=450.5n
  meas tran crossed when v(ramp)=$&held cross=1 td=450n
  meas tran flipped when v(comparator_out)=$&half rise=1 td=450n
  if held < 0 | start < -0.1 | crossed < 0 | flipped < 0
    echo "window: measure failed at $level V"
    let failed = failed + 1
  else
    let window[slot] = held
    echo "window: $level V held at $&held V, ramp crosses at $&crossed s, comparator flips at $&flipped s"

    * The code saturates at 63, and the synchroniser adds two counts, so a
    * level converts if the comparator flips within 60 counts of the release.
    if slot = 0
      let range_low = start
    else
      let last = 450e-9 + 60 * 10e-9 - (flipped - crossed)
      meas tran range_high find v(ramp) at=$&last
    end
  end
  let slot = slot + 1
end

if failed > 0 | range_low < -0.1 | range_high < 0
  echo "window: $&failed conversions failed"
  quit 1
end
let window_low_v = window[0]
let window_high_v = window[1]
let range_low_v = range_low
let range_high_v = range_high
let margin_low_mv = (window_low_v - range_low_v) * 1000
let margin_high_mv = (range_high_v - window_high_v) * 1000
let window_margin_mv = min(margin_low_mv, margin_high_mv)
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
echo "range_low_v = $&range_low_v"
echo "range_high_v = $&range_high_v"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
echo "window_margin_mv = $&window_margin_mv"
.endc
.end
