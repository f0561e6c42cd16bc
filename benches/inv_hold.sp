MOBILE inverter hold
* inv_hold: a latched 0 and a latched 1 of acs_mobile_inv_1 held for 1 us with VS high and A at 0

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param level_0 = 0.2
.param level_1 = 0.8

* Clock: VS rises once and stays high, and the fanout's VS follows a quarter period later. A falls
* 2 ns after VS reaches its high level, when mobile_inv reads Y, and the hold runs 1 us from then.
.param period = 10n
.param vs_delay = 0.5n
.param edge = 0.5n
.param fall_delay = 2n
.param hold_time = 1u
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam level_0 = {level_0}
.csparam level_1 = {level_1}
.csparam a_fall = {vs_delay + edge + fall_delay}
.csparam run_end = {vs_delay + edge + fall_delay + edge + hold_time}
.csparam max_step = {max_step}
.csparam sweep_start = -0.1
.csparam sweep_end = 1.1
.csparam sweep_step = 0.002

* Gate and its fanout of three inverters, each with 2 fF on its output
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f

* Input: high through the latch and falling after it. Every DC analysis takes A at 0.
VA A 0 DC 0 PWL(0 {vs_high} {vs_delay + edge + fall_delay} {vs_high} {vs_delay + edge + fall_delay + edge} 0)

* Y is forced through 1 mOhm for the DC sweep, and the resistor is opened before the transients
RFORCE Y FORCE 1m
VFORCE FORCE 0 0

* Clock phases, bias and supply. Every DC analysis takes both phases at their high level.
VS VS 0 DC {vs_high} PWL(0 0 {vs_delay} 0 {vs_delay + edge} {vs_high})
VS_NEXT VS_NEXT 0 DC {vs_high} PWL(0 0 {vs_delay + period / 4} 0 {vs_delay + period / 4 + edge} {vs_high})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep Y with both phases high and A at 0, as inv_bistable does. The sweep runs ahead of the
* transients, because a DC sweep after a transient in the same session gave a linear curve of
* about 0.7 mS.
dc VFORCE $&sweep_start $&sweep_end $&sweep_step
let points = length(v(Y))
let expected = floor((sweep_end - sweep_start) / sweep_step + 0.5) + 1
let swept = points eq expected
if not swept
  echo "the DC sweep holds $&points of $&expected points: no base-node figure is printed"
end

* Find each zero where the net current into Y falls as Y rises, and keep the least and greatest
let y = v(Y)
let net = i(VFORCE)
let base_load = v(xdut.bl)
let base_driver = v(xdut.bd)
let stable_count = 0
let dc_0 = 1e30
let dc_1 = -1e30
let index = 0
while index lt points - 1
  let here = net[index]
  let next = net[index + 1]
  if (here gt 0) and (next le 0)
    let stable_count = stable_count + 1
    let fraction = here / (here - next)
    let zero = y[index] + fraction * (y[index + 1] - y[index])
    let zero_base_load = base_load[index] + fraction * (base_load[index + 1] - base_load[index])
    let zero_base_driver = base_driver[index] + fraction * (base_driver[index + 1] - base_driver[index])
    echo "DC stable point at Y = $&zero V: load base $&zero_base_load V, driver base $&zero_base_driver V"
    if zero lt dc_0
      let dc_0 = zero
      let dc_0_base_load = zero_base_load
      let dc_0_base_driver = zero_base_driver
    end
    if zero gt dc_1
      let dc_1 = zero
      let dc_1_base_load = zero_base_load
      let dc_1_base_driver = zero_base_driver
    end
  end
  let index = index + 1
end

* Keep the DC values of each held state as variables, which outlive the sweep's plot. The held 0
* is judged against the least stable point and the held 1 against the greatest.
set judged = 0
if swept and (stable_count gt 0)
  set judged = 1
  set dc_0 = "$&dc_0"
  set dc_0_base_load = "$&dc_0_base_load"
  set dc_0_base_driver = "$&dc_0_base_driver"
  set dc_1 = "$&dc_1"
  set dc_1_base_load = "$&dc_1_base_load"
  set dc_1_base_driver = "$&dc_1_base_driver"
  echo "the held 0 is judged against the stable point at $dc_0 V, the held 1 against the one at $dc_1 V"
end
if swept and (stable_count eq 0)
  echo "no DC stable point inside the sweep: no base-node figure is printed"
end

* Free Y for the transients. 1e15 Ohm is far below gmin.
alter RFORCE = 1e15

* Set qco to 0 on every npn13G2, by its per-instance model. With the kit's qco a saturated
* npn13G2 does not settle to its own DC point in a transient, and a smaller step moves it further.
foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end

* Latch a 0 with A high, take A to 0 and hold
tran $&max_step $&run_end 0 $&max_step
showmod q : qco
let last = length(time) - 1
let completed = time[last] gt run_end * 0.999
let held_0_y_at_fall = -1e30
meas tran held_0_y_at_fall find v(Y) at=$&a_fall
let y_last = v(Y)[last]
let time_last = time[last]
echo "held 0: Y is $&held_0_y_at_fall V when A falls and $&y_last V at $&time_last s"

* Times after A falls at which Y rises through the 0 and the 1 level, where it does
let held_0_rise_0_at = -1
let held_0_rise_1_at = -1
meas tran held_0_rise_0_at when v(Y)=$&level_0 rise=1 td=$&a_fall
meas tran held_0_rise_1_at when v(Y)=$&level_1 rise=1 td=$&a_fall
if completed
  let held_0_end = v(Y)[last]
  echo "held_0_end = $&held_0_end"
  if held_0_rise_0_at gt 0
    let held_0_rise_0_ns = (held_0_rise_0_at - a_fall) * 1e9
    echo "held_0_rise_0_ns = $&held_0_rise_0_ns"
  else
    echo "held 0: Y does not rise through the 0 level after A falls"
  end
  if held_0_rise_1_at gt 0
    let held_0_rise_1_ns = (held_0_rise_1_at - a_fall) * 1e9
    echo "held_0_rise_1_ns = $&held_0_rise_1_ns"
  else
    echo "held 0: Y does not rise through the 1 level after A falls"
  end
else
  echo "held 0: the transient ended early, at $&time_last s: no figure of the held 0 is printed"
end

* Base nodes at the end against their DC values for the held 0
if completed and $judged
  let load_offset_mv = abs(v(xdut.bl)[last] - $dc_0_base_load) * 1000
  let driver_offset_mv = abs(v(xdut.bd)[last] - $dc_0_base_driver) * 1000
  let base_load_last = v(xdut.bl)[last]
  let base_driver_last = v(xdut.bd)[last]
  echo "held 0: load base $&base_load_last V against $dc_0_base_load V, driver base $&base_driver_last V against $dc_0_base_driver V"
  let held_0_base_offset_mv = load_offset_mv
  if driver_offset_mv gt load_offset_mv
    let held_0_base_offset_mv = driver_offset_mv
  end
  echo "held_0_base_offset_mv = $&held_0_base_offset_mv"
end

* Latch a 1 with A at 0 and hold
alter @VA[pwl] = [ 0 0 $&run_end 0 ]
tran $&max_step $&run_end 0 $&max_step
showmod q : qco
let last = length(time) - 1
let completed = time[last] gt run_end * 0.999
let held_1_y_at_fall = -1e30
meas tran held_1_y_at_fall find v(Y) at=$&a_fall
let y_last = v(Y)[last]
let time_last = time[last]
echo "held 1: Y is $&held_1_y_at_fall V at the time A falls in the held 0, and $&y_last V at $&time_last s"

* Times after that at which Y falls through the 1 and the 0 level, where it does
let held_1_fall_1_at = -1
let held_1_fall_0_at = -1
meas tran held_1_fall_1_at when v(Y)=$&level_1 fall=1 td=$&a_fall
meas tran held_1_fall_0_at when v(Y)=$&level_0 fall=1 td=$&a_fall
if completed
  let held_1_end = v(Y)[last]
  echo "held_1_end = $&held_1_end"
  if held_1_fall_1_at gt 0
    let held_1_fall_1_ns = (held_1_fall_1_at - a_fall) * 1e9
    echo "held_1_fall_1_ns = $&held_1_fall_1_ns"
  else
    echo "held 1: Y does not fall through the 1 level"
  end
  if held_1_fall_0_at gt 0
    let held_1_fall_0_ns = (held_1_fall_0_at - a_fall) * 1e9
    echo "held_1_fall_0_ns = $&held_1_fall_0_ns"
  else
    echo "held 1: Y does not fall through the 0 level"
  end
else
  echo "held 1: the transient ended early, at $&time_last s: no figure of the held 1 is printed"
end

* Base nodes at the end against their DC values for the held 1
if completed and $judged
  let load_offset_mv = abs(v(xdut.bl)[last] - $dc_1_base_load) * 1000
  let driver_offset_mv = abs(v(xdut.bd)[last] - $dc_1_base_driver) * 1000
  let base_load_last = v(xdut.bl)[last]
  let base_driver_last = v(xdut.bd)[last]
  echo "held 1: load base $&base_load_last V against $dc_1_base_load V, driver base $&base_driver_last V against $dc_1_base_driver V"
  let held_1_base_offset_mv = load_offset_mv
  if driver_offset_mv gt load_offset_mv
    let held_1_base_offset_mv = driver_offset_mv
  end
  echo "held_1_base_offset_mv = $&held_1_base_offset_mv"
end
.endc

.end
