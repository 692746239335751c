sawcol column sink against the column level, both modes

* Bias block alone, with the sink's gate following iref through its switch
vsupply vdd 0 {vdd}
iiref vdd iref 250n
vspeed speed 0 1
bspd spd 0 v = v(vdd) * v(speed)
vrs rs 0 {vdd}
vy y 0 0
vr r 0 0
vc2 c2 0 0
vcol col 0 0.3

* OTA bias lines at their usual levels
vibn ibn 0 0.6
vibp ibp 0 1.1

xbias vdd 0 iref spd col ibn ibp rs y r c2 sawcol_bias

.control
set num_threads=1
let knees = vector(2)
let index = 0
foreach speed 1 0
  alter vspeed dc = $speed
  dc vcol 0 0.4 0.001

  * Fit the saturated region from 0.25 to 0.4 V, so the channel-length
  * modulation there does not count as leaving saturation
  let sink = -i(vcol)
  meas dc current_low find sink at=0.25
  meas dc current_high find sink at=0.4
  let slope = (current_high - current_low) / 0.15
  let saturated = current_low + slope * (v(col) - 0.25)
  let ratio = sink / saturated

  * Column level below which the sink carries less than 98% of its
  * saturated current
  meas dc knee when ratio=0.98 cross=1
  let knees[index] = knee * 1000
  let current_na = current_high * 1e9
  echo "speed $speed: sink $&current_na nA at 0.4 V, 98% of it down to $&knee V"
  let index = index + 1
end
let sink_knee_fast_mv = knees[0]
let sink_knee_slow_mv = knees[1]
echo "sink_knee_fast_mv = $&sink_knee_fast_mv"
echo "sink_knee_slow_mv = $&sink_knee_slow_mv"
.endc
.end
