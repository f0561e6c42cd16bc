NDR element I-V of every element of the abutment array
* ndr_array_iv: the fifteen anodes of acs_ndr_1_array swept together, each through its own ammeter
* An ammeter runs from the swept node A to its anode, so its current is the anode current itself.

* Operating point, as in ndr_iv
.param vs_high = 1.0
.param vgg = 1.6

* The valley current is a few picoamperes, where gmin shunts every junction. Vv is taken at
* ngspice's default of 1e-12 S, stated here. A smaller gmin moves Vv up, so this value gives the
* lower, stricter Vv.
.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam sweep_end = 1.3
.csparam sweep_step = 0.002

XDUT A_0_0 K_0_0 VGGD VGGL VS VDD 0 A_0_1 K_0_1 A_0_2 K_0_2 A_0_3 K_0_3 A_0_4 K_0_4
+ A_1_0 K_1_0 VGGD VGGL VS A_1_1 K_1_1 A_1_2 K_1_2 A_1_3 K_1_3 A_1_4 K_1_4
+ A_2_0 K_2_0 VGGD VGGL VS A_2_1 K_2_1 A_2_2 K_2_2 A_2_3 K_2_3 A_2_4 K_2_4 acs_ndr_1_array

* Anode ammeters and cathodes
VA A 0 0
VA_0_0 A A_0_0 0
VA_0_1 A A_0_1 0
VA_0_2 A A_0_2 0
VA_0_3 A A_0_3 0
VA_0_4 A A_0_4 0
VA_1_0 A A_1_0 0
VA_1_1 A A_1_1 0
VA_1_2 A A_1_2 0
VA_1_3 A A_1_3 0
VA_1_4 A A_1_4 0
VA_2_0 A A_2_0 0
VA_2_1 A A_2_1 0
VA_2_2 A A_2_2 0
VA_2_3 A A_2_3 0
VA_2_4 A A_2_4 0
VK_0_0 K_0_0 0 0
VK_0_1 K_0_1 0 0
VK_0_2 K_0_2 0 0
VK_0_3 K_0_3 0 0
VK_0_4 K_0_4 0 0
VK_1_0 K_1_0 0 0
VK_1_1 K_1_1 0 0
VK_1_2 K_1_2 0 0
VK_1_3 K_1_3 0 0
VK_1_4 K_1_4 0 0
VK_2_0 K_2_0 0 0
VK_2_1 K_2_1 0 0
VK_2_2 K_2_2 0 0
VK_2_3 K_2_3 0 0
VK_2_4 K_2_4 0 0

* Bias, VS and supply, shared by the three rows
VGGD VGGD 0 {vgg}
VGGL VGGL 0 {vgg}
VS VS 0 {vs_high}
VDD VDD 0 {vdd}

.control
set num_threads=1
* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep every anode at the operating bias
dc VA 0 $&sweep_end $&sweep_step
let sweep_first = vecmin(v(A))
let sweep_last = vecmax(v(A))
let sweep_pitch = v(A)[1] - v(A)[0]
let vs_level = $&vs_high
let elements = 0
let ip_least = 1e9
let ip_greatest = 0
let vs_below_least = 10
let vs_above_least = 10

* Measure each element as ndr_iv does, and keep the worst
foreach element 0_0 0_1 0_2 0_3 0_4 1_0 1_1 1_2 1_3 1_4 2_0 2_1 2_2 2_3 2_4
  let anode = i(VA_$element)
  meas dc found_ip max anode
  meas dc found_vp max_at anode
  meas dc found_iv min anode from=$&found_vp
  meas dc found_vv min_at anode from=$&found_vp
  meas dc found_end find anode at=$&sweep_last
  let peak_inside = (found_vp gt sweep_first + sweep_pitch / 2) and (found_iv lt found_ip)
  let valley_inside = found_end gt found_iv
  if peak_inside and valley_inside
    let elements = elements + 1
    let ip = found_ip * 1e6
    let vs_below = vs_level - 2 * found_vp
    let vs_above = 2 * found_vv - vs_level
    echo "element $element: Ip $&ip uA, Vp $&found_vp V, Vv $&found_vv V"
    if ip lt ip_least
      let ip_least = ip
    end
    if ip gt ip_greatest
      let ip_greatest = ip
    end
    if vs_below lt vs_below_least
      let vs_below_least = vs_below
    end
    if vs_above lt vs_above_least
      let vs_above_least = vs_above
    end
  else
    echo "element $element: no peak and valley inside the sweep"
  end
end

* Figures, printed only when every element has its peak and valley
echo "elements = $&elements"
if elements eq 15
  echo "ip_least = $&ip_least"
  echo "ip_greatest = $&ip_greatest"
  echo "vs_below_least = $&vs_below_least"
  echo "vs_above_least = $&vs_above_least"
else
  echo "an element has no peak or valley: the array's figures are not printed"
end
.endc

.end
