* acs_test_gate_1
* Hand-written case for test_area_table.py

.SUBCKT acs_test_gate_1 A Y VS VSS
XMN1 VS VS B VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XMN2 B A Y VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
+ m=2
XQ1 VS B Y VSS npn13G2 Nx=2
.ENDS acs_test_gate_1
