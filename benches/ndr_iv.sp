NDR element I-V at the operating point
* ndr_iv: anode of acs_ndr_1 swept with its cathode on VSS, bias at the operating point

* Operating point
.param vs_high = 1.0
.param vgg = 1.6
.param bias_supply = 3.3
.param bias_error = 0.05

* The valley current is a few picoamperes, where gmin shunts every junction. Vv is taken at
* ngspice's default of 1e-12 S, stated here. A smaller gmin moves Vv up, so this value gives the
* lower, stricter Vv.
.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam bias_supply = {bias_supply}
.csparam bias_error = {bias_error}
.csparam nx = 1
.csparam sweep_end = 1.3
.csparam sweep_step = 0.002

XDUT A 0 VGGD VGGL VS VDD 0 acs_ndr_1
VA A 0 0
VGGD VGGD 0 {vgg}
VGGL VGGL 0 {vgg}
VS VS 0 {vs_high}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep the anode at the operating bias
dc VA 0 $&sweep_end $&sweep_step
let anode = -i(VA)
let bias = -i(VGGD)
wrdata ndr_iv_curve.txt anode bias
let sweep_first = vecmin(v(A))
let sweep_last = vecmax(v(A))
let sweep_pitch = v(A)[1] - v(A)[0]

* Peak: the greatest current, inside the sweep and with a fall after it
meas dc found_ip max anode
meas dc found_vp max_at anode
meas dc found_iv min anode from=$&found_vp
meas dc found_vv min_at anode from=$&found_vp
meas dc found_end find anode at=$&sweep_last
let peak_inside = (found_vp gt sweep_first + sweep_pitch / 2) and (found_iv lt found_ip)

* Valley: the least current past the peak, with a rise after it
let valley_inside = found_end gt found_iv

* Bias-line current in the high state, with A-K at the VS high level
meas dc found_bias_high find bias at=$&vs_high

* Figures, printed only where they exist
let vs_level = $&vs_high
let vggd_level = v(VGGD)[0]
let bias_headroom = 0.9 * bias_supply - vggd_level
echo "vs_high = $&vs_level"
echo "vggd = $&vggd_level"
echo "bias_headroom = $&bias_headroom"
if peak_inside
  let ip = found_ip * 1e6
  let vp = found_vp
  let vs_below = vs_level - 2 * vp
  echo "ip = $&ip"
  echo "vp = $&vp"
  echo "vs_below = $&vs_below"
else
  echo "no peak inside the sweep: Ip, Vp and the window are not printed"
end
if peak_inside and valley_inside
  let vv = found_vv
  let vs_above = 2 * vv - vs_level
  echo "vv = $&vv"
  echo "vs_above = $&vs_above"
else
  echo "no valley inside the sweep: Vv and the window's upper side are not printed"
end
let bias_high = found_bias_high * 1e6
echo "bias_high = $&bias_high"

* Peak with the bias lines above their level by the bias error that acs_vgg_bias must hold
let raised = vggd_level + bias_error
alter VGGD dc = $&raised
alter VGGL dc = $&raised
dc VA 0 $&sweep_end $&sweep_step
let anode = -i(VA)
let sweep_first = vecmin(v(A))
let sweep_pitch = v(A)[1] - v(A)[0]
meas dc found_ip_high max anode
meas dc found_vp_high max_at anode
meas dc found_iv_high min anode from=$&found_vp_high
if (found_vp_high gt sweep_first + sweep_pitch / 2) and (found_iv_high lt found_ip_high)
  let ip_per_emitter_high_bias = found_ip_high * 1e6 / $&nx
  echo "ip_per_emitter_high_bias = $&ip_per_emitter_high_bias"
else
  echo "no peak inside the sweep with the raised bias: its peak is not printed"
end
.endc

.end
