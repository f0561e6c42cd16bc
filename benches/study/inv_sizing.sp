MOBILE inverter bias and input study
* Run inv_sizing: the schematic inverter with VGGL at 0.85 VDD, VGGD at 0.7, 0.75 and 0.8 VDD, the
* input NMOS at three widths, four VS edges, and A at 0, at 0.8 V (a degraded MOBILE high) and at
* 1.0 V; then the chosen point with VGGL and VGGD swapped. run_inv.sh writes corner.sp.

.include corner.sp

* Element with a collector ammeter
.subckt ndr a k g
Vcollector a c 0
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1.4u ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQ1 c b k 0 npn13G2 Nx=1
.ends

.param edge = 0.3n
.param a_level = 0
.param load_ratio = 0.85
.param driver_ratio = 0.7
.param input_width = 3u
VGGL GL 0 {load_ratio * vdd}
VGGD GD 0 {driver_ratio * vdd}
VS VS 0 PULSE(0 1.0 0.1n {edge} {edge} 6n 40n)
VA A 0 {a_level}
Xload VS Y GL ndr
Xdriver Y 0 GD ndr
XMA Y A 0 0 sg13_lv_nmos w={input_width} l=0.13u ng=1 m=1
Cy Y 0 2f
.option gmin=1e-12

.control
set num_threads=1

* Read Y 2 ns after VS reaches its high level, and the greater collector peak, at 10 ps
foreach width 1u 2u 3u
  foreach ratio 0.7 0.75 0.8
    foreach edge 0.1n 0.3n 1n 3n
      foreach level 0 0.8 1.0
        alterparam input_width = $width
        alterparam driver_ratio = $ratio
        alterparam edge = $edge
        alterparam a_level = $level
        reset
        tran 1p 12n 0 10p
        meas tran y_read find v(y) at=6n
        meas tran load_peak max i(v.xload.vcollector)
        meas tran driver_peak max i(v.xdriver.vcollector)
        let peak = max(load_peak, driver_peak)
        echo "sizing $width $ratio $edge $level $&y_read $&peak"
      end
    end
  end
end

* Swap the bias lines at the chosen point
foreach edge 0.1n 0.3n 1n 3n
  foreach level 0 1.0
    alterparam input_width = 3u
    alterparam load_ratio = 0.7
    alterparam driver_ratio = 0.85
    alterparam edge = $edge
    alterparam a_level = $level
    reset
    tran 1p 12n 0 10p
    meas tran y_read find v(y) at=6n
    echo "swapped $edge $level $&y_read"
  end
end
.endc

.end
