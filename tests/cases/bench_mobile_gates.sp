* Behavioural MOBILE gates

* Each gate drives its two stand-in npn13G2 through LOAD and DRIVE, 1 mA of collector current for
* each volt. Y follows its target through 1 S only in a transient, so that a DC sweep sees nothing
* but the load and driver curves. A DC sweep hands B sources the previous swept value as time, so
* the drive is gated on 0 < time < 1 ms, which no transient here outlasts and no swept value of
* 2 mV or more falls inside. B-source pwl extrapolates past its end points, so every pwl below ends
* in a flat piece.

* Stand-in npn13G2, named and built as the kit's so that the benches' qco settings and probes reach
* it: a diode-connected VBIC transistor with a beta of 1e6 takes the whole current fed to it, 1 mA
* for each volt on c. Its model depends on nx, so ngspice makes one model for each instance, and its
* qco is the kit's until a deck sets it.
.subckt npn13g2 c b e bn nx=1
BFEED e FED I = V(c, e) * 1m
Qnpn13G2 FED FED e npn13g2_nx_vbic
.model npn13g2_nx_vbic npn level=9 is={1e-16 * nx} ibei={1e-22 * nx} qco=1e-18
.ends

* Gate with Y a fraction of VS, set for each input and for each stated edge's read time
* (3.0, 3.2 and 3.5 ns), and collector currents in mA per volt of VS for each input.
* Load and driver curves are lambdas with their peak, valley and end current set per instance.
.subckt bench_gate A Y VGGD VGGL VS VDD VSS LOAD DRIVE
+ high_first=0.95 high_second=0.95 high_third=0.95 low_first=0.05 low_second=0.05 low_third=0.05
+ load_high=0.5 load_low=0.5 drive_high=0.5 drive_low=0.5
+ load_ip=50u load_vp=0.3 load_vv=0.6 load_end=40u drive_ip=50u drive_vp=0.25 drive_vv=0.55 drive_end=40u
BHIGH HIGH VSS V = pwl(time, 0, {high_first}, 3.1n, {high_first}, 3.11n, {high_second},
+ 3.35n, {high_second}, 3.36n, {high_third}, 1, {high_third})
BLOW LOW VSS V = pwl(time, 0, {low_first}, 3.1n, {low_first}, 3.11n, {low_second},
+ 3.35n, {low_second}, 3.36n, {low_third}, 1, {low_third})
BY VSS Y I = (time > 0) * (time < 1m) * (V(VS, VSS) * (V(A, VSS) > 0.5 ? V(LOW, VSS) : V(HIGH, VSS)) - V(Y, VSS))
BLOAD_CONTROL LOAD VSS V = V(VS, VSS) * (V(A, VSS) > 0.5 ? {load_low} : {load_high})
BDRIVE_CONTROL DRIVE VSS V = V(VS, VSS) * (V(A, VSS) > 0.5 ? {drive_low} : {drive_high})
BLOAD VS Y I = pwl(V(VS, Y), -10, 0, 0, 0, {load_vp}, {load_ip}, {load_vv}, {load_ip / 10},
+ 1.3, {load_end}, 10, {load_end})
BDRIVER Y VSS I = pwl(V(Y, VSS), -10, 0, 0, 0, {drive_vp}, {drive_ip}, {drive_vv}, {drive_ip / 10},
+ 1.3, {drive_end}, 10, {drive_end})
.ends

* Gate for inv_turnover: Y is 0.95 VS where it decides 1 and 0.05 VS where it decides 0. It decides 0
* with A between turn and back, and also with A below under, so that a case can add a second
* change of decision after the first 1-to-0 change or before it.
.subckt bench_turn_gate A Y VGGD VGGL VS VDD VSS LOAD DRIVE turn=0.5 back=10 under=-10
BY VSS Y I = (time > 0) * (V(VS, VSS) * ((V(A, VSS) > {turn}) * (V(A, VSS) < {back}) + (V(A, VSS) < {under}) > 0
+ ? 0.05 : 0.95) - V(Y, VSS))
BLOAD_CONTROL LOAD VSS V = 0
BDRIVE_CONTROL DRIVE VSS V = 0
.ends

* Gate that stores a 1 of a set level, holds it and then lets it fall linearly to a lower level
.subckt bench_hold A Y VGGD VGGL VS VDD VSS LOAD DRIVE level=0.95 fall_start=10u fall_end=30u low_level=0.6
BY VSS Y I = (time > 0) * (time < 1m) * (V(VS, VSS) * pwl(time, 0, {level}, {fall_start}, {level},
+ {fall_end}, {low_level}, 1, {low_level}) - V(Y, VSS))
BLOAD_CONTROL LOAD VSS V = 0
BDRIVE_CONTROL DRIVE VSS V = 0
RLEAK Y VSS 1G
.ends

* Gate that stores a 1 and whose Y runs away 5 ns into a transient, after Y is read, so that the
* transient aborts
.subckt bench_runaway A Y VGGD VGGL VS VDD VSS LOAD DRIVE
BY VSS Y I = (time > 0) * (time < 1m) * (0.9 * V(VS, VSS) - V(Y, VSS))
+ + (time > 5n) * exp(100 * (V(Y, VSS) - 0.9))
CY Y VSS 1f
BLOAD_CONTROL LOAD VSS V = V(VS, VSS) * 0.5
BDRIVE_CONTROL DRIVE VSS V = V(VS, VSS) * 0.5
RLEAK Y VSS 1G
.ends

* Gate with an unbalanced expression, which ngspice refuses
.subckt bench_garbled A Y VGGD VGGL VS VDD VSS LOAD DRIVE
BY VSS Y I = (V(VS, VSS) * (0.9 - V(Y, VSS))
BLOAD_CONTROL LOAD VSS V = V(VS, VSS) * 0.5
BDRIVE_CONTROL DRIVE VSS V = V(VS, VSS) * 0.5
.ends

* Gate whose Y is a set fraction of VS in each 14 ns phase of the recovery bench
.subckt bench_phases A Y VGGD VGGL VS VDD VSS LOAD DRIVE f0=0.05 f1=0.95 f2=0.05 f3=0.05 f4=0.95 f5=0.95
BY VSS Y I = (time > 0) * (time < 1m) * (V(VS, VSS) * pwl(time, 0, {f0}, 13.9n, {f0}, 14n, {f1},
+ 27.9n, {f1}, 28n, {f2}, 41.9n, {f2}, 42n, {f3}, 55.9n, {f3}, 56n, {f4}, 69.9n, {f4}, 70n, {f5},
+ 1, {f5}) - V(Y, VSS))
BLOAD_CONTROL LOAD VSS V = 0
BDRIVE_CONTROL DRIVE VSS V = 0
.ends
