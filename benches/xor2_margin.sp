MOBILE XOR2 peak-current margin
* xor2_margin: the load side's and the driver side's peak currents of acs_mobile_xor2_1 at every
* input pattern, from DC sweeps; benches/gate_margin.py finds the peaks and their separation

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam sweep_step = 0.002

* Driver side: Y swept with VS tied to it, so that the load element and the load-side inputs carry nothing.
* The load's base current enters by VGGL and leaves by Y and VS into the swept source, so it is
* added back. Load side, for the decision: VS swept with Y held at the driver element's peak
* voltage, where the driver folds; the load's current depends on Y as well as on VS, so a load
* swept with Y at VSS would overstate it. Load side, for the levels: Y swept with VS at its high
* level. Both load sides count what VS and VGGL give Y.
XDRIVER_SIDE A B DRIVER_Y VGGD DRIVER_VGGL DRIVER_VS VDD 0 acs_mobile_xor2_1
XLOAD_SIDE A B LOAD_Y VGGD LOAD_VGGL LOAD_VS VDD 0 acs_mobile_xor2_1
XLOAD_HIGH A B SWEEP VGGD HIGH_VGGL HIGH_VS VDD 0 acs_mobile_xor2_1
VSWEEP SWEEP 0 0
VDRIVER_Y SWEEP DRIVER_Y 0
VDRIVER_VS SWEEP DRIVER_VS 0
VDRIVER_VGGL VGGL DRIVER_VGGL 0
VLOAD_VS SWEEP LOAD_VS 0
VLOAD_VGGL VGGL LOAD_VGGL 0
VLOAD_Y LOAD_Y 0 0
VHIGH_VS VS_HIGH HIGH_VS 0
VHIGH_VGGL VGGL HIGH_VGGL 0
VVS_HIGH VS_HIGH 0 {vs_high}

* Inputs, bias and supply
VA A 0 0
VB B 0 0
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let vs_level = $&vs_high

* Find the driver element's peak voltage with every input at 0
dc VSWEEP 0 $&vs_level $&sweep_step
let driver = i(VDRIVER_Y) + i(VDRIVER_VS) + i(VDRIVER_VGGL)
meas dc driver_vp max_at driver
alter VLOAD_Y dc = $&driver_vp
echo "driver element peak with Y at $&driver_vp V"

* Sweep both sides at each input pattern, inputs at 0 or the VS high level
foreach pattern 00 01 10 11
  if $pattern eq 00
    let level_a = 0
    let level_b = 0
  end
  if $pattern eq 01
    let level_a = 0
    let level_b = vs_level
  end
  if $pattern eq 10
    let level_a = vs_level
    let level_b = 0
  end
  if $pattern eq 11
    let level_a = vs_level
    let level_b = vs_level
  end
  alter VA dc = $&level_a
  alter VB dc = $&level_b
  dc VSWEEP 0 $&vs_level $&sweep_step
  let load = i(VLOAD_VS) + i(VLOAD_VGGL)
  let load_high = i(VHIGH_VS) + i(VHIGH_VGGL)
  let driver = i(VDRIVER_Y) + i(VDRIVER_VS) + i(VDRIVER_VGGL)
  set sweep_file = "margin_{$pattern}.txt"
  let load_y = v(LOAD_Y)
  wrdata $sweep_file load driver load_y load_high
  echo "swept A B = $pattern"
end
.endc

.end
