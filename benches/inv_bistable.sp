MOBILE inverter bistability at VS high
* inv_bistable: stable points of acs_mobile_inv_1 with VS at its high level and A at 0, the hold
* ratio at the specification's 0 level, and the VGGD droop at which a held 0 is lost

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param level_0 = 0.2

* The valley current is a few picoamperes, where gmin shunts every junction, so gmin is stated
.option gmin=1e-12
.csparam level_0 = {level_0}
.csparam sweep_start = -0.1
.csparam sweep_end = 1.1
.csparam sweep_step = 0.002
.csparam vggd = {vggd}
.csparam droop_step = 0.01
.csparam droop_steps = 40

* Gate with VS held high, A at 0 and Y forced by a swept source, and its fanout of three inverters
* with their VS high too. The gate current of the fanout's inputs moves the stable 1 by up to
* 35 mV (at fast), since the currents at Y there are tens of picoamperes.
XDUT A Y VGGD VGGL_DUT VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0
VY Y 0 0

* Clock phases, bias and supply. VS feeds the gate alone, and VGGL reaches it through its own
* ammeter, so that the two give the load's current.
VS VS 0 {vs_high}
VS_NEXT VS_NEXT 0 {vs_high}
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VGGL_DUT VGGL VGGL_DUT 0
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep Y across both levels. A sweep that stops short prints no figure.
dc VY $&sweep_start $&sweep_end $&sweep_step
let points = length(v(Y))
let expected = floor((sweep_end - sweep_start) / sweep_step + 0.5) + 1
let swept = points eq expected
if not swept
  echo "the sweep holds $&points of $&expected points: no figure is printed"
end

* Split the currents at Y. The load's base current enters by VGGL and leaves by both VS and Y, so
* the load's current into Y is what VS and VGGL give the gate. The Y source takes the net current
* into Y, load less driver side, and the driver side includes the fanout's inputs.
let y = v(Y)
let net = i(VY)
let load = -i(VS) + i(VGGL_DUT)
let driver = load - net
let base_load = v(xdut.bl)
let base_driver = v(xdut.bd)

* Note where the net current leaves the sweep without a zero
if net[0] le 0
  echo "the net current into Y is not positive at the start of the sweep: a stable point may lie below it"
end
if net[points - 1] ge 0
  echo "the net current into Y is not negative at the end of the sweep: a stable point may lie above it"
end

* Find each zero where the net current into Y falls as Y rises
let stable_count = 0
let stable_least = 1e30
let stable_greatest = -1e30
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
    echo "stable point at Y = $&zero V: load base $&zero_base_load V, driver base $&zero_base_driver V"
    if zero lt stable_least
      let stable_least = zero
    end
    if zero gt stable_greatest
      let stable_greatest = zero
    end
  end
  let index = index + 1
end

* Stable levels, each printed only where a stable point exists
if swept
  echo "stable_points = $&stable_count"
end
if swept and (stable_count gt 0)
  echo "stable_0 = $&stable_least"
  echo "stable_1 = $&stable_greatest"
end
if swept and (stable_count eq 0)
  echo "no stable point inside the sweep: stable_0 and stable_1 are not printed"
end

* Hold ratio: the driver side's peak from 0 up to the 0 level over the load's current into Y
* there. Half a step either side keeps both end points inside.
let peak_from = -sweep_step / 2
let peak_to = level_0 + sweep_step / 2
meas dc driver_peak max driver from=$&peak_from to=$&peak_to
meas dc load_at_0 find load at=$&level_0
let driver_peak_ua = driver_peak * 1e6
let load_at_0_ua = load_at_0 * 1e6
if swept
  echo "driver_peak_ua = $&driver_peak_ua"
  echo "load_at_0_ua = $&load_at_0_ua"
end
if swept and (load_at_0 gt 0)
  let hold_ratio = driver_peak / load_at_0
  echo "hold_ratio = $&hold_ratio"
end
if swept and (load_at_0 le 0)
  echo "the load gives no current into Y at the 0 level: hold_ratio is not printed"
end

* Lower VGGD step by step until the held 0 is lost: no stable point at or below the 0 level, or a
* hold ratio under 1. The fanout shares the line, as gates of one row do. A vector made after an
* analysis lives in that analysis's plot, so the loop's state is kept in the const plot.
set peak_from_text = "$&peak_from"
set peak_to_text = "$&peak_to"
set swept_text = "$&swept"
setplot const
let swept_flag = $swept_text
let droop_lost = -1
let step = 1
while (step le droop_steps) and (droop_lost lt 0)
  let droop = step * droop_step
  let drooped = vggd - droop
  alter VGGD dc = $&drooped

  * Start at 0 V: from -0.1 V with VGGD lowered, the operating point fails to converge at slow
  dc VY 0 $peak_to_text $&sweep_step
  let y = v(Y)
  let net = i(VY)
  let load = -i(VS) + i(VGGL_DUT)
  let driver = load - net
  let drooped_points = length(y)
  let zero_found = 0
  let index = 0
  while index lt drooped_points - 1
    if (net[index] gt 0) and (net[index + 1] le 0)
      let zero_found = 1
    end
    let index = index + 1
  end
  meas dc drooped_peak max driver from=$peak_from_text to=$peak_to_text
  meas dc drooped_load find load at=$&level_0
  let drooped_ratio = drooped_peak / drooped_load
  if (zero_found eq 0) or (drooped_ratio lt 1)
    let droop_lost = droop
    echo "held 0 lost with VGGD $&droop V low: stable point found $&zero_found, hold ratio $&drooped_ratio"
  end
  destroy all
  let step = step + 1
end
if swept_flag and (droop_lost gt 0)
  let hold_droop = droop_lost * 1000
  echo "hold_droop_mv = $&hold_droop"
end
if swept_flag and (droop_lost lt 0)
  echo "the held 0 survives every stated droop: hold_droop_mv is not printed"
end
.endc

.end
