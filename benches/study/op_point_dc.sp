Operating point study: inverter at VS high in DC
* The runner writes corner.sp (models, temperature, vdd), point.sp (vs_high, vggl, vggd,
* droop_step, droop_count) and gate.spice (the extracted gate with the point's devices).

.include corner.sp
.include point.sp
.include gate.spice

* The valley current is a few picoamperes, where gmin shunts every junction, so gmin is stated
.option gmin=1e-12
.csparam droop_step = {droop_step}
.csparam droop_count = {droop_count}
.csparam vggd = {vggd}

* Gate with A at 0 and Y forced, and one fan-out inverter on the nominal VGGD with its VS high.
* VGGL and VGGD reach the gate through their own sources, so that VGGD can droop alone.
XDUT A Y VGGD_DUT VGGL_DUT VS VDD 0 acs_mobile_inv_1
XFAN Y FAN VGGD VGGL VS_FAN VDD 0 acs_mobile_inv_1
CFAN FAN 0 2f
VA A 0 0
VY Y 0 0

* Load and driver curves for the VS window, as the mobile_inv bench takes them
XLOAD_IV 0 0 VGGD VGGL LOAD_PORT VDD 0 acs_mobile_inv_1
XDRIVER_IV 0 DRIVER_PORT VGGD DRIVER_VGGL DRIVER_VS VDD 0 acs_mobile_inv_1
VSWEEP SWEEP 0 0
VLOAD_IN SWEEP LOAD_PORT 0
VDRIVER_IN SWEEP DRIVER_PORT 0
VDRIVER_VS SWEEP DRIVER_VS 0
VDRIVER_VGGL VGGL DRIVER_VGGL 0

* Clock, bias and supply
VS VS 0 {vs_high}
VS_FAN VS_FAN 0 {vs_high}
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VGGD_DUT VGGD_DUT 0 {vggd}
VGGL_DUT VGGL VGGL_DUT 0
VDD VDD 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep the load's VS and the driver's Y together for the VS window
dc VSWEEP 0 1.3 0.002
let load = i(VLOAD_IN)
let driver = i(VDRIVER_IN) + i(VDRIVER_VS) - i(VDRIVER_VGGL)
wrdata window.txt load driver
echo "window written"

* Sweep Y with the gate's VGGD lowered step by step, the first step at the point's VGGD. The
* load's current into Y is what VS and VGGL give the gate, since its base current enters by
* VGGL and leaves by both VS and Y. The counter lives in the constant plot, which each sweep's
* plot replaces as the current one.
setplot const
let step = 0
while step lt droop_count
  let level = vggd - step * droop_step
  alter VGGD_DUT dc = $&level
  dc VY -0.1 1.1 0.002
  let net = i(VY)
  let load = -i(VS) + i(VGGL_DUT)
  wrdata hold_$&step net load
  echo "hold step $&step at VGGD $&level V written"
  setplot const
  let step = step + 1
end
.endc

.end
