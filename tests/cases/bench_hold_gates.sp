* Behavioural gates for the hold benches

* Each gate takes the inverter's ports and its two base nodes, BL and BD. The net current into Y
* is a pwl of Y with its points at -0.1, 0, 0.1 ... 1.1 V (n0 to n12, in uA), and 10 uA at -10 V
* and -10 uA at 10 V, so that every node it drives has a DC solution even where no stable point
* lies inside the sweep. B-source pwl extrapolates, so both ends lie far outside any swept Y. The base nodes follow Y in DC as BL = 0.5 + 0.5 Y and
* BD = 0.3 - 0.2 Y. A transient-only part is switched by TRAN, a source inside the gate that is 0
* in every DC analysis and rises to 1 in the first picosecond of a transient, since a DC sweep
* hands B sources its swept value as time.

* Stand-in npn13G2 with a VBIC model that depends on nx, so that ngspice makes one model for each
* instance, as with the kit. The gates tie every terminal to VSS, so that it carries no current.
.subckt npn13g2 c b e bn nx=1
Qnpn13g2 c b e npn13g2_nx_vbic
.model npn13g2_nx_vbic npn level=9 is={1e-30 * nx} qco=1e-18
.ends

* Gate for inv_bistable: a constant load current into Y, part of it the load's base current from
* VGGL, some of which leaves by VS, and a driver side that takes the load less the net current
.subckt bench_net_gate A Y VGGD VGGL VS VDD VSS BL BD
+ n0=1 n1=1 n2=0.5 n3=-0.5 n4=-1 n5=-0.5 n6=0.5 n7=1 n8=0.5 n9=-0.5 n10=-1 n11=-1 n12=-1
+ collector=0.8 base=0.2 base_out=0.1
BLOAD VS Y I = {collector * 1u}
BBASE VGGL Y I = {base * 1u}
BBASE_OUT VGGL VS I = {base_out * 1u}
BDRIVER Y VSS I = {(collector + base) * 1u} - 1u * pwl(V(Y, VSS), -10, 10, -0.1, {n0}, 0, {n1}, 0.1, {n2},
+ 0.2, {n3}, 0.3, {n4}, 0.4, {n5}, 0.5, {n6}, 0.6, {n7}, 0.7, {n8}, 0.8, {n9}, 0.9, {n10}, 1.0, {n11},
+ 1.1, {n12}, 10, -10)
BBL BL VSS V = 0.5 + 0.5 * V(Y, VSS)
BBD BD VSS V = 0.3 - 0.2 * V(Y, VSS)
.ends

* Gate for the droop search of inv_bistable: the net-current gate above, with an extra load
* current of extra uA into Y, where Y lies above from, while VGGD lies below lost_below. From
* below the sweep it lifts the net current over zero up to the 0 level, so that the stable 0 is
* lost; from just under the 0 level it leaves the stable 0 and lowers only the hold ratio.
.subckt bench_droop_gate A Y VGGD VGGL VS VDD VSS BL BD lost_below=0 extra=5 from=-10
XNET A Y VGGD VGGL VS VDD VSS BL BD bench_net_gate
BEXTRA VS Y I = (V(VGGD, VSS) < {lost_below}) * (V(Y, VSS) > {from}) * {extra * 1u}
.ends

* Gate for inv_hold. In DC it has the net current and base nodes above, by default with stable
* points at 0.1 and 0.9 V and an unstable one at 0.5 V. In a transient Y follows a target
* through 1 S, with the base nodes at set values. MEMO charges while A is high, so that the gate
* remembers a latched 0: Y then starts at low, ramps from zero_start to zero_stop and ends at
* zero_end, and otherwise starts at high and ends at one_end.
.subckt bench_hold_gate A Y VGGD VGGL VS VDD VSS BL BD
+ n0=1 n1=1 n2=0 n3=-1 n4=-1 n5=-1 n6=0 n7=1 n8=1 n9=1 n10=0 n11=-1 n12=-1
+ low=0.05 high=0.95 zero_start=10n zero_stop=20n zero_end=0.05 one_start=10n one_stop=20n one_end=0.95
+ base_load_0=0.55 base_driver_0=0.28 base_load_1=0.95 base_driver_1=0.12
VTRAN TRAN VSS DC 0 PWL(0 0 1p 1)
BMEMO VSS MEMO I = V(TRAN, VSS) * (V(A, VSS) > 0.5) * (1 - V(MEMO, VSS)) * 1m
CMEMO MEMO VSS 0.1p
RMEMO MEMO VSS 1T
BNET VSS Y I = (1 - V(TRAN, VSS)) * 1u * pwl(V(Y, VSS), -10, 10, -0.1, {n0}, 0, {n1}, 0.1, {n2},
+ 0.2, {n3}, 0.3, {n4}, 0.4, {n5}, 0.5, {n6}, 0.6, {n7}, 0.7, {n8}, 0.8, {n9}, 0.9, {n10}, 1.0, {n11},
+ 1.1, {n12}, 10, -10)
BY VSS Y I = V(TRAN, VSS) * (((V(MEMO, VSS) > 0.5)
+ ? pwl(time, 0, {low}, {zero_start}, {low}, {zero_stop}, {zero_end}, 1, {zero_end})
+ : pwl(time, 0, {high}, {one_start}, {high}, {one_stop}, {one_end}, 1, {one_end})) - V(Y, VSS))
BBL BL VSS V = (1 - V(TRAN, VSS)) * (0.5 + 0.5 * V(Y, VSS))
+ + V(TRAN, VSS) * (V(MEMO, VSS) > 0.5 ? {base_load_0} : {base_load_1})
BBD BD VSS V = (1 - V(TRAN, VSS)) * (0.3 - 0.2 * V(Y, VSS))
+ + V(TRAN, VSS) * (V(MEMO, VSS) > 0.5 ? {base_driver_0} : {base_driver_1})
.ends

* Gate whose Y runs away 50 ns into a transient, so that the transient aborts
.subckt bench_hold_runaway A Y VGGD VGGL VS VDD VSS BL BD
VTRAN TRAN VSS DC 0 PWL(0 0 1p 1)
BNET VSS Y I = (1 - V(TRAN, VSS)) * 1u * pwl(V(Y, VSS), -10, 1, 0.1, 0, 0.5, -1, 0.9, 1, 10, 1)
BY VSS Y I = V(TRAN, VSS) * ((0.9 - V(Y, VSS)) + (time > 50n) * exp(100 * (V(Y, VSS) - 0.9)))
CY Y VSS 1f
RBL BL VSS 1k
RBD BD VSS 1k
.ends

* Gate with an unbalanced expression, which ngspice refuses
.subckt bench_hold_garbled A Y VGGD VGGL VS VDD VSS BL BD
BY VSS Y I = (V(VS, VSS) * (0.9 - V(Y, VSS))
RBL BL VSS 1k
RBD BD VSS 1k
.ends
