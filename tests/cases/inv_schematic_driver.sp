Driver side of the schematic inverter at typ
* Second simulation for the driver peak of acslice loadline: the same sweep on the schematic
* netlist, measured with ngspice's own meas

.include models.spice
.include acs_mobile_inv_1.cdl
.param vdd = 1.2
.temp 25
.option gmin=1e-12

XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
VA A 0 0
VY Y 0 0
VVS VS 0 0
VGGD VGGD 0 {0.7 * vdd}
VGGL VGGL 0 {0.85 * vdd}
VDD VDD 0 {vdd}

.control
set num_threads=1
dc VY -0.1 1.0 0.005
let driver = -i(VVS) - i(VY) - i(VGGL)
meas dc schematic_peak max driver from=0 to=0.5
meas dc schematic_peak_at max_at driver from=0 to=0.5
.endc

.end
