MOBILE inverter time-step study
* Run inv_time_step: the schematic inverter at each VS edge and input, at four maximum time steps
* with the kit's npn13G2 model as shipped, and once more with qco set to 0 at 1 ps.
* run_inv.sh writes corner.sp (models, .temp and vdd) into the run folder for each corner.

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
VGGL GL 0 {0.85 * vdd}
VGGD GD 0 {0.7 * vdd}
VS VS 0 PULSE(0 1.0 0.1n {edge} {edge} 6n 40n)
VA A 0 {a_level}
Xload VS Y GL ndr
Xdriver Y 0 GD ndr
XMA Y A 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Cy Y 0 2f

.option gmin=1e-12

.control
set num_threads=1

* Read Y 2 ns after VS reaches its high level, and the greater collector peak
foreach edge 0.1n 0.3n 1n
  foreach level 0 1.0
    alterparam edge = $edge
    alterparam a_level = $level
    foreach step 30p 10p 3p 1p
      reset
      tran 1p 9n 0 $step
      meas tran y_read find v(y) at=6n
      meas tran load_peak max i(v.xload.vcollector)
      meas tran driver_peak max i(v.xdriver.vcollector)
      let peak = max(load_peak, driver_peak)
      echo "step $edge $level $step $&y_read $&peak"
    end
  end
end

* Repeat at 1 ps with the epi charge removed, last, because altermod outlives reset
foreach edge 0.1n 0.3n 1n
  foreach level 0 1.0
    alterparam edge = $edge
    alterparam a_level = $level
    reset
    altermod xload.xq1:npn13g2_nx_vbic qco = 0
    altermod xdriver.xq1:npn13g2_nx_vbic qco = 0
    tran 1p 9n 0 1p
    meas tran y_read find v(y) at=6n
    meas tran load_peak max i(v.xload.vcollector)
    meas tran driver_peak max i(v.xdriver.vcollector)
    let peak = max(load_peak, driver_peak)
    echo "step $edge $level qco0 $&y_read $&peak"
  end
end
.endc

.end
