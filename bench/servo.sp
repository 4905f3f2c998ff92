* jelscope servo loop stability
.option num_threads=1

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vref i_ramp i_comp i_pfol i_servo vdd 0 bias

* buffer held at mid-range, loaded by the slave
Vheld held 0 0.45
Xbuffer held follower vref replica vsink i_pfol vdd 0 buffer
Vtrack slave_track 0 {vdd}
Xslave follower level slave_track vdd 0 slave_th

* loop broken at the amplifier's output
* The inductor closes the loop for the operating point and opens it for AC,
* so the return ratio is -v(vamp)/v(vsink).
Xservo replica vref vamp i_servo vdd 0 servo
Lbreak vamp vsink 1G
Cinject vsink inject 1
Vinject inject 0 dc 0 ac 1

.control
save vamp vsink
ac dec 20 10 1e9
let loop_db = db(-v(vamp)/v(vsink))
let loop_phase = 180/pi*cph(-v(vamp)/v(vsink))
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=10
if unity_hz > 0
  let phase_margin = 180 + phase_at_unity
  let unity_khz = unity_hz/1e3
  echo "phase_margin_deg = $&phase_margin"
  echo "unity_khz = $&unity_khz"
  echo "loop_gain_db = $&dc_gain_db"
else
  echo "servo: unity-gain crossing not found"
end
.endc
.end
