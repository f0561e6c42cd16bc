NDR element stack study
* Run ndr_stack: two elements in series on a VS ramp, at VS high levels from 0.6 to 1.2 V
* run_sizing.sh writes corner.sp (models, .temp and vdd) into the run folder for each corner.
* The load of one stack has two npn13G2 emitters and its driver one, so it must latch Y high; the
* other stack is the reverse, and must latch Y low. Both elements of a stack share the bias.

.include corner.sp

* Element at the chosen sizes, with a collector ammeter
.subckt ndr a k g nx=1
Vcollector a c 0
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1.4u ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQ1 c b k 0 npn13G2 Nx={nx}
.ends

.param vs_level = 0.8
VG G 0 {0.85 * vdd}
VS VS 0 PULSE(0 {vs_level} 0.1n 0.3n 0.3n 1.5n 10n)
Xhigh_load VS Yhigh G ndr nx=2
Xhigh_driver Yhigh 0 G ndr nx=1
Chigh Yhigh 0 2f
Xlow_load VS Ylow G ndr nx=1
Xlow_driver Ylow 0 G ndr nx=2
Clow Ylow 0 2f

.control
set num_threads=1

* Sweep the VS high level. The kit's qco of 1e-18 makes npn13G2 transients depend on the time
* step, so it is set to 0 in every element, as in the first-look studies.
foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vs_level = $level
  reset
  altermod xhigh_load.xq1:npn13g2_nx_vbic qco = 0
  altermod xhigh_driver.xq1:npn13g2_nx_vbic qco = 0
  altermod xlow_load.xq1:npn13g2_nx_vbic qco = 0
  altermod xlow_driver.xq1:npn13g2_nx_vbic qco = 0
  tran 1p 2.4n 0 1p
  meas tran y_high find v(yhigh) at=1.9n
  meas tran y_low find v(ylow) at=1.9n
  meas tran collector_high max i(v.xhigh_driver.vcollector) from=0.1n to=2.4n
  meas tran collector_low max i(v.xlow_load.vcollector) from=0.1n to=2.4n
  echo "stack $level $&y_high $&y_low $&collector_high $&collector_low"
end
.endc

.end
