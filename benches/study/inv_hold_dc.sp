Inverter at VS high with A at 0: fanout and the load line's driver sweep
* Free operating points of the extracted gate with no fanout, one inverter and three, and the
* driver side's current at Y = 0.7 V read with VS high and with VS at 0, as the load line's driver
* sweep reads it. Each circuit is a copy of its own, so one operating point solves them all.

.include corner.sp
.include acs_mobile_inv_1.spice
.option gmin=1e-12

* Free Y with no fanout, one inverter and three, started from Y at the VS high level
XBARE 0 Y_BARE VGGD VGGL VS VDD 0 acs_mobile_inv_1
XONE 0 Y_ONE VGGD VGGL VS VDD 0 acs_mobile_inv_1
XONE_FAN Y_ONE ONE_FAN VGGD VGGL VS VDD 0 acs_mobile_inv_1
XTHREE 0 Y_THREE VGGD VGGL VS VDD 0 acs_mobile_inv_1
XTHREE_FAN1 Y_THREE THREE_FAN1 VGGD VGGL VS VDD 0 acs_mobile_inv_1
XTHREE_FAN2 Y_THREE THREE_FAN2 VGGD VGGL VS VDD 0 acs_mobile_inv_1
XTHREE_FAN3 Y_THREE THREE_FAN3 VGGD VGGL VS VDD 0 acs_mobile_inv_1
.nodeset v(Y_BARE)=1.0 v(Y_ONE)=1.0 v(Y_THREE)=1.0

* Y held at 0.7 V, with VS high and with VS at 0, each source through its own ammeter
XHIGH 0 Y_HIGH VGGD GL_HIGH VS_HIGH VDD 0 acs_mobile_inv_1
VY_HIGH Y_HIGH 0 0.7
VVS_HIGH VS_HIGH 0 1.0
VGL_HIGH VGGL GL_HIGH 0
XLOW 0 Y_LOW VGGD GL_LOW VS_LOW VDD 0 acs_mobile_inv_1
VY_LOW Y_LOW 0 0.7
VVS_LOW VS_LOW 0 0
VGL_LOW VGGL GL_LOW 0

* Clock, bias and supply
VS VS 0 1.0
VGGD VGGD 0 {0.7 * vdd}
VGGL VGGL 0 {0.85 * vdd}
VDD VDD 0 {vdd}

.control
set num_threads=1
op

* Free Y for each fanout
echo "free_y 0 $&v(Y_BARE)"
echo "free_y 1 $&v(Y_ONE)"
echo "free_y 3 $&v(Y_THREE)"

* Driver side: what Y, VS and VGGL give the gate together
let driver_high = -i(VY_HIGH) - i(VVS_HIGH) + i(VGL_HIGH)
let driver_low = -i(VY_LOW) - i(VVS_LOW) + i(VGL_LOW)
echo "driver_side high $&driver_high"
echo "driver_side 0 $&driver_low"
.endc

.end
