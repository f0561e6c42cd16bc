MOBILE inverters and NDR elements of the mixed abutment array
* inv_array: every inverter of acs_mobile_inv_1_array latched with all inputs at 0 and then at
* 1.0 V, and every element's anode swept as ndr_array_iv does, on one netlist

* Operating point, as in mobile_inv
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param edge = 0.5n
.param a_level = 0

* Maximum transient step, which the rule on transients accepts with qco at 0 (halved in a test)
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam sweep_end = 1.3
.csparam sweep_step = 0.002
.csparam max_step = {max_step}

XDUT IN Y_0_0 VGGD VGGL VS VDD 0 A_0_1 K_0_1 IN Y_0_2 IN Y_0_3 A_0_4 K_0_4 A_1_0 K_1_0 VGGD VGGL VS
+ IN Y_1_1 IN Y_1_2 A_1_3 K_1_3 IN Y_1_4 IN Y_2_0 VGGD VGGL VS A_2_1 K_2_1 IN Y_2_2 IN Y_2_3 A_2_4
+ K_2_4 acs_mobile_inv_1_array

* Inverter inputs, shared; element anodes through their own ammeters
VIN IN 0 {a_level}
VA ANODE 0 0
VA_0_1 ANODE A_0_1 0
VK_0_1 K_0_1 0 0
VA_0_4 ANODE A_0_4 0
VK_0_4 K_0_4 0 0
VA_1_0 ANODE A_1_0 0
VK_1_0 K_1_0 0 0
VA_1_3 ANODE A_1_3 0
VK_1_3 K_1_3 0 0
VA_2_1 ANODE A_2_1 0
VK_2_1 K_2_1 0 0
VA_2_4 ANODE A_2_4 0
VK_2_4 K_2_4 0 0
CY_0_0 Y_0_0 0 2f
CY_0_2 Y_0_2 0 2f
CY_0_3 Y_0_3 0 2f
CY_1_1 Y_1_1 0 2f
CY_1_2 Y_1_2 0 2f
CY_1_4 Y_1_4 0 2f
CY_2_0 Y_2_0 0 2f
CY_2_2 Y_2_2 0 2f
CY_2_3 Y_2_3 0 2f

* Bias, VS and supply, shared by the three rows
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VS VS 0 PULSE(0 {vs_high} 0.1n {edge} {edge} 3n 20n)
VDD VDD 0 {vdd}

.control
set num_threads=1
* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep every element's anode first, because a DC sweep after a transient in the same session gave
* a linear curve of about 0.7 mS. The elements sit on the gates' bias lines, so VGGD is 1.6 V
* here, and their Ip is judged by its spread over the array. VS passes them by.
dc VA 0 $&sweep_end $&sweep_step
let sweep_first = vecmin(v(ANODE))
let sweep_pitch = v(ANODE)[1] - v(ANODE)[0]
let ip_least = 1e9
let ip_greatest = 0
let elements = 0
foreach element 0_1 0_4 1_0 1_3 2_1 2_4
  let anode = i(VA_$element)
  meas dc found_ip max anode
  meas dc found_vp max_at anode
  meas dc found_iv min anode from=$&found_vp
  if (found_vp gt sweep_first + sweep_pitch / 2) and (found_iv lt found_ip)
    if found_ip lt ip_least
      let ip_least = found_ip
    end
    if found_ip gt ip_greatest
      let ip_greatest = found_ip
    end
    let elements = elements + 1
  else
    echo "element $element has no peak inside the sweep"
  end
end
if elements eq 6
  let ip_spread = ip_greatest / ip_least
  let ip_least = ip_least * 1e6
  let ip_greatest = ip_greatest * 1e6
  echo "ip_least = $&ip_least"
  echo "ip_greatest = $&ip_greatest"
  echo "ip_spread = $&ip_spread"
else
  echo "only $&elements elements have a peak: Ip is not printed"
end

* Latch every inverter at each input level. The running figures live in the constant plot, which
* every transient's plot can see. A reset restores the kit's qco, so qco is set after each.
setplot const
let y_high_least = 10
let y_low_greatest = -10
let gates_read = 0
foreach level 0 1.0
  alterparam a_level = $level
  reset
  foreach npn xdut.xg0_0_xq1l xdut.xg0_0_xq1d xdut.xg0_2_xq1l xdut.xg0_2_xq1d xdut.xg0_3_xq1l xdut.xg0_3_xq1d
+ xdut.xg1_1_xq1l xdut.xg1_1_xq1d xdut.xg1_2_xq1l xdut.xg1_2_xq1d xdut.xg1_4_xq1l xdut.xg1_4_xq1d
+ xdut.xg2_0_xq1l xdut.xg2_0_xq1d xdut.xg2_2_xq1l xdut.xg2_2_xq1d xdut.xg2_3_xq1l xdut.xg2_3_xq1d
+ xdut.xe0_1_xq1 xdut.xe0_4_xq1 xdut.xe1_0_xq1 xdut.xe1_3_xq1 xdut.xe2_1_xq1 xdut.xe2_4_xq1
    altermod $npn:npn13g2_nx_vbic qco = 0
  end
  tran 1p 2.6n 0 $&max_step
  showmod q : qco
  foreach gate 0_0 0_2 0_3 1_1 1_2 1_4 2_0 2_2 2_3
    meas tran found_y find v(Y_$gate) at=2.4n
    if $level gt 0.5
      if found_y gt y_low_greatest
        let y_low_greatest = found_y
      end
    else
      if found_y lt y_high_least
        let y_high_least = found_y
      end
    end
    let gates_read = gates_read + 1
  end
end
if gates_read eq 18
  echo "y_high_least = $&y_high_least"
  echo "y_low_greatest = $&y_low_greatest"
else
  echo "only $&gates_read inverter reads: no swing figure is printed"
end

.endc

.end
