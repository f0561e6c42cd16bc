MOBILE inverted majority gates, inverters and NDR elements of the NMAJ3 abutment array
* nmaj3_array: every inverted majority gate of acs_mobile_nmaj3_1_array latched with all inputs at
* 0 (Y 1) and then at 1.0 V (Y 0), and every element's anode swept as ndr_array_iv does, on one netlist

* Operating point, as in mobile_inv
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param edge = 0.5n
.param in_level = 0

* Maximum transient step, which the rule on transients accepts with qco at 0
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam sweep_end = 1.3
.csparam sweep_step = 0.002
.csparam max_step = {max_step}

XDUT INA INB INC Y_0_0 VGGD VGGL VS VDD 0 A_0_1 K_0_1 INA INB INC Y_0_2 INA INB INC Y_0_3 0 Y_0_4 0
+ Y_1_0 VGGD VGGL VS INA INB INC Y_1_1 A_1_2 K_1_2 INA INB INC Y_1_3 INA INB INC Y_1_4 INA INB INC
+ Y_2_0 VGGD VGGL VS 0 Y_2_1 INA INB INC Y_2_2 A_2_3 K_2_3 INA INB INC Y_2_4
+ acs_mobile_nmaj3_1_array

* Gate inputs, shared
VINA INA 0 {in_level}
VINB INB 0 {in_level}
VINC INC 0 {in_level}

* Element anodes through their own ammeters
VA ANODE 0 0
VA_0_1 ANODE A_0_1 0
VK_0_1 K_0_1 0 0
VA_1_2 ANODE A_1_2 0
VK_1_2 K_1_2 0 0
VA_2_3 ANODE A_2_3 0
VK_2_3 K_2_3 0 0

* Outputs of the gates and of the inverters, whose inputs are tied to 0
CY_0_0 Y_0_0 0 2f
CY_0_2 Y_0_2 0 2f
CY_0_3 Y_0_3 0 2f
CY_1_1 Y_1_1 0 2f
CY_1_3 Y_1_3 0 2f
CY_1_4 Y_1_4 0 2f
CY_2_0 Y_2_0 0 2f
CY_2_2 Y_2_2 0 2f
CY_2_4 Y_2_4 0 2f
CY_0_4 Y_0_4 0 2f
CY_1_0 Y_1_0 0 2f
CY_2_1 Y_2_1 0 2f

* Bias, VS and supply, shared by the three rows
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VS VS 0 PULSE(0 {vs_high} 0.1n {edge} {edge} 3n 20n)
VDD VDD 0 {vdd}

.control
set num_threads=1
* Comparisons are written gt and lt, because > and < redirect output in a control block

* Sweep every element's anode first, as inv_array does, because a DC sweep after a transient in
* the same session gave a linear curve
dc VA 0 $&sweep_end $&sweep_step
let sweep_first = vecmin(v(ANODE))
let sweep_pitch = v(ANODE)[1] - v(ANODE)[0]
let ip_least = 1e9
let ip_greatest = 0
let elements = 0
foreach element 0_1 1_2 2_3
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
if elements eq 3
  let ip_spread = ip_greatest / ip_least
  let ip_least = ip_least * 1e6
  let ip_greatest = ip_greatest * 1e6
  echo "ip_least = $&ip_least"
  echo "ip_greatest = $&ip_greatest"
  echo "ip_spread = $&ip_spread"
else
  echo "only $&elements elements have a peak: Ip is not printed"
end

* Latch every gate at each input level. The running figures live in the constant plot, which
* every transient's plot can see. A reset restores the kit's qco, so qco is set after each.
setplot const
let y_high_least = 10
let y_low_greatest = -10
let gates_read = 0
foreach level 0 1.0
  alterparam in_level = $level
  reset
  foreach npn xdut.xg0_0_xq1l xdut.xg0_0_xq1d xdut.xg0_2_xq1l xdut.xg0_2_xq1d xdut.xg0_3_xq1l
+ xdut.xg0_3_xq1d xdut.xg1_1_xq1l xdut.xg1_1_xq1d xdut.xg1_3_xq1l xdut.xg1_3_xq1d xdut.xg1_4_xq1l
+ xdut.xg1_4_xq1d xdut.xg2_0_xq1l xdut.xg2_0_xq1d xdut.xg2_2_xq1l xdut.xg2_2_xq1d xdut.xg2_4_xq1l
+ xdut.xg2_4_xq1d xdut.xi0_4_xq1l xdut.xi0_4_xq1d xdut.xi1_0_xq1l xdut.xi1_0_xq1d xdut.xi2_1_xq1l
+ xdut.xi2_1_xq1d xdut.xe0_1_xq1 xdut.xe1_2_xq1 xdut.xe2_3_xq1
    altermod $npn:npn13g2_nx_vbic qco = 0
  end
  tran 1p 2.6n 0 $&max_step
  showmod q : qco
  foreach gate 0_0 0_2 0_3 1_1 1_3 1_4 2_0 2_2 2_4
    meas tran found_y find v(Y_$gate) at=2.4n
    if $level lt 0.5
      if found_y lt y_high_least
        let y_high_least = found_y
      end
    else
      if found_y gt y_low_greatest
        let y_low_greatest = found_y
      end
    end
    let gates_read = gates_read + 1
  end
end
if gates_read eq 18
  echo "y_high_least = $&y_high_least"
  echo "y_low_greatest = $&y_low_greatest"
else
  echo "only $&gates_read gate reads: no swing figure is printed"
end

.endc

.end
