MOBILE inverter sizing study
* Run inv_sizing: the schematic inverter with the driver's MN2 at five widths, at four VS edges,
* with A at 0 and at 0.8 V, a degraded MOBILE high. run_inv.sh writes corner.sp for each corner.

.include corner.sp

* Element with a collector ammeter
.subckt ndr a k g wn2=0.3u
Vcollector a c 0
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1.4u ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w={wn2} l=0.13u ng=1 m=1
XQ1 c b k 0 npn13G2 Nx=1
.ends

.param edge = 0.3n
.param a_level = 0
.param driver_wn2 = 1u
VG G 0 {0.85 * vdd}
VS VS 0 PULSE(0 1.0 0.1n {edge} {edge} 6n 40n)
VA A 0 {a_level}
Xload VS Y G ndr
Xdriver Y 0 G ndr wn2={driver_wn2}
XMA Y A 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cy Y 0 2f
.option gmin=1e-12

.control
set num_threads=1

* Read Y 2 ns after VS reaches its high level, at the 10 ps step of the time-step study
foreach width 0.6u 0.8u 1u 1.5u 2u
  foreach edge 0.1n 0.3n 1n 3n
    foreach level 0 0.8
      alterparam driver_wn2 = $width
      alterparam edge = $edge
      alterparam a_level = $level
      reset
      tran 1p 12n 0 10p
      meas tran y_read find v(y) at=6n
      echo "sizing $width $edge $level $&y_read"
    end
  end
end
.endc

.end
