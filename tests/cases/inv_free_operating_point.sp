Inverter operating point with Y free at typ
* Second simulation for the inv_bistable bench: a plain operating point of the extracted gate with
* VS high, A at 0 and Y left free, measured with print. The solver starts from a guess near the
* stable 1 on the gate's three nodes and near the 0 on the fan-out's: from Y alone at the VS high
* level it settles on the unstable point between the two stable ones (0.426 V at typ). Gmin
* stepping is off, because it solves from no guess at all and lands on the stable 0.

.include models.spice
.include netlist.spice
.param vdd = 1.2
.temp 25
.option gmin=1e-12 gminsteps=0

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
.nodeset v(Y)=0.75 v(xdut.bl)=0.85 v(xdut.bd)=0.08
.nodeset v(FAN1)=0.02 v(FAN2)=0.02 v(FAN3)=0.02 v(xfan1.bl)=0.1 v(xfan2.bl)=0.1 v(xfan3.bl)=0.1
.nodeset v(xfan1.bd)=0.8 v(xfan2.bd)=0.8 v(xfan3.bd)=0.8

.control
set num_threads=1
op
print v(Y) v(xdut.bl) v(xdut.bd)
.endc

.end
