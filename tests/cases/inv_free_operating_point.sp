Inverter operating point with Y free at typ
* Second simulation for the inv_bistable bench: a plain operating point of the extracted gate with
* VS high, A at 0 and Y left free, started from Y at the VS high level, measured with print

.include models.spice
.include netlist.spice
.param vdd = 1.2
.temp 25
.option gmin=1e-12

XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
VA A 0 0
VS VS 0 1.0
VS_NEXT VS_NEXT 0 1.0
VGGD VGGD 0 1.6
VGGL VGGL 0 1.6
VDD VDD 0 {vdd}
.nodeset v(Y)=1.0

.control
set num_threads=1
op
print v(Y) v(xdut.bl) v(xdut.bd)
.endc

.end
