* Behavioural MOBILE inverters for the logic vectors bench

* Each gate below is renamed acs_mobile_inv_1 by the test that uses it, and reads its levels and
* gains from .param lines that the test writes (l1 to l8, g1 to g8).

* Stand-in npn13G2: a VBIC transistor whose model takes a parameter from nx, so that each
* instance has a model of its own, as the kit's has
.subckt npn13g2 c b e bn nx=1
Qnpn13g2 c b e bn npn13g2_nx_vbic
.model npn13g2_nx_vbic npn level=9 is={1e-17 * nx} qco=1e-18
.ends

* Gate whose Y is a set level in each 60 ns vector, plus a set gain times a drift node. The drift
* node integrates a 10 GHz current over the first 10 ns, inside vector 0, so that it ends at a
* value that depends on the maximum step, and then holds it. A gain of 1 reads that value out.
* Both stand-in npn13G2 have their base on VSS and carry nothing.
.subckt logic_gate A Y VGGD VGGL VS VDD VSS
XQ1L VS VSS Y VSS npn13g2 nx=1
XQ1D Y VSS VSS VSS npn13g2 nx=1
BLEVEL LEVEL VSS V = pwl(time, 0, 0.05, 60n, 0.05, 60.01n, {l1}, 120n, {l1}, 120.01n, {l2},
+ 180n, {l2}, 180.01n, {l3}, 240n, {l3}, 240.01n, {l4}, 300n, {l4}, 300.01n, {l5},
+ 360n, {l5}, 360.01n, {l6}, 420n, {l6}, 420.01n, {l7}, 480n, {l7}, 480.01n, {l8}, 1, {l8})
BGAIN GAIN VSS V = pwl(time, 0, 0, 60n, 0, 60.01n, {g1}, 120n, {g1}, 120.01n, {g2},
+ 180n, {g2}, 180.01n, {g3}, 240n, {g3}, 240.01n, {g4}, 300n, {g4}, 300.01n, {g5},
+ 360n, {g5}, 360.01n, {g6}, 420n, {g6}, 420.01n, {g7}, 480n, {g7}, 480.01n, {g8}, 1, {g8})
BDRIFT VSS DRIFT I = 1e-5 * cos(6.283185e10 * time) * (time > 0) * (time < 10n)
CDRIFT DRIFT VSS 1f
RDRIFT DRIFT VSS 1e16
BY VSS Y I = (time > 0) * (time < 1m) * (V(LEVEL, VSS) + V(GAIN, VSS) * V(DRIFT, VSS) - V(Y, VSS))
.ends

* Gate that names its npn13G2 XQ1 and XQ2, so that the bench's per-instance model names miss
.subckt logic_renamed A Y VGGD VGGL VS VDD VSS
XQ1 VS VSS Y VSS npn13g2 nx=1
XQ2 Y VSS VSS VSS npn13g2 nx=1
BY VSS Y I = (time > 0) * (time < 1m) * (0.95 * V(VS, VSS) - V(Y, VSS))
.ends

* Gate whose Y runs away 200 ns into a transient, so that the transient aborts
.subckt logic_runaway A Y VGGD VGGL VS VDD VSS
XQ1L VS VSS Y VSS npn13g2 nx=1
XQ1D Y VSS VSS VSS npn13g2 nx=1
BY VSS Y I = (time > 0) * (time < 1m) * (0.95 * V(VS, VSS) - V(Y, VSS))
+ + (time > 200n) * exp(100 * (V(Y, VSS) - 0.9))
CY Y VSS 1f
.ends

* Gate with an unbalanced expression, which ngspice refuses
.subckt logic_garbled A Y VGGD VGGL VS VDD VSS
XQ1L VS VSS Y VSS npn13g2 nx=1
XQ1D Y VSS VSS VSS npn13g2 nx=1
BY VSS Y I = (V(VS, VSS) * (0.9 - V(Y, VSS))
.ends
