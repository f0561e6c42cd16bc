Whole extracted inverter, VS swept with Y free
* Second simulation for the final Y of acslice loadline: a plain DC sweep of the extracted gate,
* VS from 0 to its high level with nothing on Y. Each point starts from the solution before it,
* so the sweep follows the branch that Y takes from 0, as the load-line solver does.
* settings.spice holds the corner's models, .temp, vdd and the input level a_level.

.include settings.spice
.include acs_mobile_inv_1.spice
.option gmin=1e-12

XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
VA A 0 {a_level}
VGGD VGGD 0 1.6
VGGL VGGL 0 1.6
VS VS 0 0
VDD VDD 0 {vdd}

.control
set num_threads=1
dc VS 0 1.0 0.005
meas dc swept_y find v(y) at=1.0
.endc

.end
