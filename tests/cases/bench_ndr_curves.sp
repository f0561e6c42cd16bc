* Behavioural NDR elements

* Every anode current scales with VGGD, so the peak with VGGD 50 mV above 1.6 V is 1.65/1.6 times Ip.
* Every bias current is 10 uA plus 25 uA/V of A-K, 35 uA at the VS high level of 1.0 V, unless noted.

* Lambda: peak 50 uA at 0.3 V, valley 5 uA at 0.6 V
.subckt bench_clean A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.3, 50u, 0.6, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Two peaks, the greater at 0.2 V
.subckt bench_greater_first A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.2, 50u, 0.27, 20u, 0.35, 35u, 0.6, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Two peaks, the greater at 0.35 V
.subckt bench_greater_second A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.2, 35u, 0.27, 20u, 0.35, 50u, 0.6, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Rising over the whole sweep
.subckt bench_rising A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Falling over the whole sweep
.subckt bench_falling A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 40u, 1.3, 0) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Rising to 50 uA at 0.5 V, then flat to the end of the sweep
.subckt bench_plateau A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.5, 50u, 1.3, 50u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Peak 50 uA at 0.3 V, still falling at the end of the sweep
.subckt bench_no_valley A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.3, 50u, 1.3, 5u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Peak at 0.498 V, so 2 Vp is one step below the VS high level
.subckt bench_peak_inside A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.498, 50u, 0.6, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Peak at 0.502 V, so 2 Vp is one step above the VS high level
.subckt bench_peak_outside A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.502, 50u, 0.7, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Valley at 0.502 V, so 2 Vv is one step above the VS high level
.subckt bench_valley_inside A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.2, 50u, 0.502, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Valley at 0.498 V, so 2 Vv is one step below the VS high level
.subckt bench_valley_outside A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.2, 50u, 0.498, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends

* Lambda with a bias step from 20 to 60 uA between the sweep points either side of 1.0 V
.subckt bench_bias_step A K VGGD VGGL VS VDD VSS
BANODE A K I = pwl(V(A,K), 0, 0, 0.3, 50u, 0.6, 5u, 1.3, 40u) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = pwl(V(A,K), 0, 20u, 0.999, 20u, 1.001, 60u, 1.3, 60u)
.ends

* Lambda with its peak, valley and current set per instance
.subckt bench_lambda A K VGGD VGGL VS VDD VSS ip=50u vp=0.3 vv=0.6
BANODE A K I = pwl(V(A,K), 0, 0, {vp}, {ip}, {vv}, {ip / 10}, 1.3, {ip * 0.8}) * V(VGGD,VSS) / 1.6
BBIAS VGGD VSS I = 10u + 25u * V(A,K)
.ends
