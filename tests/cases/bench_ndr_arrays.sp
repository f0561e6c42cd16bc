* Behavioural NDR arrays

* Least Ip at element 0_0, greatest at 2_4, greatest Vp at 0_1, least Vv at 2_3
.subckt bench_array_least_first A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS A_0_1 K_0_1 A_0_2 K_0_2 A_0_3 K_0_3 A_0_4 K_0_4
+ A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 A_1_1 K_1_1 A_1_2 K_1_2 A_1_3 K_1_3 A_1_4 K_1_4
+ A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 A_2_1 K_2_1 A_2_2 K_2_2 A_2_3 K_2_3 A_2_4 K_2_4
XE0_0 A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=20u vp=0.30 vv=0.60
XE0_1 A_0_1 K_0_1 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=45u vp=0.34 vv=0.62
XE0_2 A_0_2 K_0_2 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=30u vp=0.31 vv=0.61
XE0_3 A_0_3 K_0_3 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=35u vp=0.32 vv=0.63
XE0_4 A_0_4 K_0_4 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=40u vp=0.30 vv=0.64
XE1_0 A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=50u vp=0.31 vv=0.60
XE1_1 A_1_1 K_1_1 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=55u vp=0.32 vv=0.61
XE1_2 A_1_2 K_1_2 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=60u vp=0.33 vv=0.62
XE1_3 A_1_3 K_1_3 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=65u vp=0.30 vv=0.63
XE1_4 A_1_4 K_1_4 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=70u vp=0.31 vv=0.64
XE2_0 A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=75u vp=0.32 vv=0.60
XE2_1 A_2_1 K_2_1 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=25u vp=0.33 vv=0.61
XE2_2 A_2_2 K_2_2 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=38u vp=0.30 vv=0.62
XE2_3 A_2_3 K_2_3 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=42u vp=0.31 vv=0.56
XE2_4 A_2_4 K_2_4 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=80u vp=0.32 vv=0.63
.ends

* Greatest Ip at element 0_0, least at 2_4, greatest Vp at 2_3, least Vv at 0_1
.subckt bench_array_least_last A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS A_0_1 K_0_1 A_0_2 K_0_2 A_0_3 K_0_3 A_0_4 K_0_4
+ A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 A_1_1 K_1_1 A_1_2 K_1_2 A_1_3 K_1_3 A_1_4 K_1_4
+ A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 A_2_1 K_2_1 A_2_2 K_2_2 A_2_3 K_2_3 A_2_4 K_2_4
XE0_0 A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=80u vp=0.32 vv=0.63
XE0_1 A_0_1 K_0_1 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=42u vp=0.31 vv=0.56
XE0_2 A_0_2 K_0_2 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=38u vp=0.30 vv=0.62
XE0_3 A_0_3 K_0_3 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=25u vp=0.33 vv=0.61
XE0_4 A_0_4 K_0_4 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=75u vp=0.32 vv=0.60
XE1_0 A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=70u vp=0.31 vv=0.64
XE1_1 A_1_1 K_1_1 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=65u vp=0.30 vv=0.63
XE1_2 A_1_2 K_1_2 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=60u vp=0.33 vv=0.62
XE1_3 A_1_3 K_1_3 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=55u vp=0.32 vv=0.61
XE1_4 A_1_4 K_1_4 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=50u vp=0.31 vv=0.60
XE2_0 A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=40u vp=0.30 vv=0.64
XE2_1 A_2_1 K_2_1 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=35u vp=0.32 vv=0.63
XE2_2 A_2_2 K_2_2 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=30u vp=0.31 vv=0.61
XE2_3 A_2_3 K_2_3 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=45u vp=0.34 vv=0.62
XE2_4 A_2_4 K_2_4 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=20u vp=0.30 vv=0.60
.ends

* As least first, with element 1_2 still falling at the end of the sweep
.subckt bench_array_no_valley A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS A_0_1 K_0_1 A_0_2 K_0_2 A_0_3 K_0_3 A_0_4 K_0_4
+ A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 A_1_1 K_1_1 A_1_2 K_1_2 A_1_3 K_1_3 A_1_4 K_1_4
+ A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 A_2_1 K_2_1 A_2_2 K_2_2 A_2_3 K_2_3 A_2_4 K_2_4
XE0_0 A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=20u vp=0.30 vv=0.60
XE0_1 A_0_1 K_0_1 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=45u vp=0.34 vv=0.62
XE0_2 A_0_2 K_0_2 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=30u vp=0.31 vv=0.61
XE0_3 A_0_3 K_0_3 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=35u vp=0.32 vv=0.63
XE0_4 A_0_4 K_0_4 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=40u vp=0.30 vv=0.64
XE1_0 A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=50u vp=0.31 vv=0.60
XE1_1 A_1_1 K_1_1 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=55u vp=0.32 vv=0.61
XE1_2 A_1_2 K_1_2 VGGD_1 VGGL_1 VS_1 VDD VSS bench_no_valley
XE1_3 A_1_3 K_1_3 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=65u vp=0.30 vv=0.63
XE1_4 A_1_4 K_1_4 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=70u vp=0.31 vv=0.64
XE2_0 A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=75u vp=0.32 vv=0.60
XE2_1 A_2_1 K_2_1 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=25u vp=0.33 vv=0.61
XE2_2 A_2_2 K_2_2 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=38u vp=0.30 vv=0.62
XE2_3 A_2_3 K_2_3 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=42u vp=0.31 vv=0.56
XE2_4 A_2_4 K_2_4 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=80u vp=0.32 vv=0.63
.ends

* As least first, with element 1_2 rising over the whole sweep
.subckt bench_array_no_peak A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS A_0_1 K_0_1 A_0_2 K_0_2 A_0_3 K_0_3 A_0_4 K_0_4
+ A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 A_1_1 K_1_1 A_1_2 K_1_2 A_1_3 K_1_3 A_1_4 K_1_4
+ A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 A_2_1 K_2_1 A_2_2 K_2_2 A_2_3 K_2_3 A_2_4 K_2_4
XE0_0 A_0_0 K_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=20u vp=0.30 vv=0.60
XE0_1 A_0_1 K_0_1 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=45u vp=0.34 vv=0.62
XE0_2 A_0_2 K_0_2 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=30u vp=0.31 vv=0.61
XE0_3 A_0_3 K_0_3 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=35u vp=0.32 vv=0.63
XE0_4 A_0_4 K_0_4 VGGD_0 VGGL_0 VS_0 VDD VSS bench_lambda ip=40u vp=0.30 vv=0.64
XE1_0 A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=50u vp=0.31 vv=0.60
XE1_1 A_1_1 K_1_1 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=55u vp=0.32 vv=0.61
XE1_2 A_1_2 K_1_2 VGGD_1 VGGL_1 VS_1 VDD VSS bench_rising
XE1_3 A_1_3 K_1_3 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=65u vp=0.30 vv=0.63
XE1_4 A_1_4 K_1_4 VGGD_1 VGGL_1 VS_1 VDD VSS bench_lambda ip=70u vp=0.31 vv=0.64
XE2_0 A_2_0 K_2_0 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=75u vp=0.32 vv=0.60
XE2_1 A_2_1 K_2_1 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=25u vp=0.33 vv=0.61
XE2_2 A_2_2 K_2_2 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=38u vp=0.30 vv=0.62
XE2_3 A_2_3 K_2_3 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=42u vp=0.31 vv=0.56
XE2_4 A_2_4 K_2_4 VGGD_2 VGGL_2 VS_2 VDD VSS bench_lambda ip=80u vp=0.32 vv=0.63
.ends
