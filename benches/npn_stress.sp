MOBILE inverter npn13G2 and gate stress
* npn_stress: collector-emitter voltage and collector current of both npn13G2 of acs_mobile_inv_1,
* and the greatest voltage across the gate oxide of its thin and thick MOS devices

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6

* Clock: one VS high phase of the gate, and its fanout's phase a quarter period later
.param period = 10n
.param vs_delay = 0.5n
.param vs_flat = 3n

* Maximum transient step, which the rule on transients accepts with qco at 0 (halved in a test)
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam period = {period}
.csparam vs_delay = {vs_delay}
.csparam vs_flat = {vs_flat}
.csparam nx_load = 2
.csparam nx_driver = 1
.csparam max_step = {max_step}

* Gate, its input and its fanout of three inverters, each with 2 fF on its output
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0

* Clock phases, bias and supply
VS VS 0 PULSE(0 {vs_high} {vs_delay} 0.5n 0.5n {vs_flat} {period})
VS_NEXT VS_NEXT 0 PULSE(0 {vs_high} {vs_delay + period / 4} 0.5n 0.5n {vs_flat} {period})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Collector currents of the load (XQ1L) and the driver (XQ1D)
set load_collector = @q.xdut.xq1l.qnpn13g2[ic]
set driver_collector = @q.xdut.xq1d.qnpn13g2[ic]
save all $load_collector $driver_collector

* Set qco 0 on every npn13G2, a stated deviation from the kit's model card (the user guide's
* page on transients and the npn13G2 model). benches/npn_qco.py checks each table that showmod
* prints against the netlist.
foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end

let vs_level = $&vs_high
let next_delay = vs_delay + period / 4
let runs = 0
let vce_greatest = -1e30
let vce_device = 0
let vce_edge = 0
let vce_input = 0
let ic_greatest = -1e30
let thin_greatest = -1e30
let thick_greatest = -1e30
let ic_device = 0
let ic_edge = 0
let ic_input = 0

* Run each stated VS edge with A at 0 and at the VS high level
foreach edge_ns 0.5 0.7 1.0
  foreach input 0 1
    let edge = $edge_ns * 1e-9
    let level = $input * vs_level
    alter VA dc = $&level
    alter @VS[pulse] = [ 0 $&vs_level $&vs_delay $&edge $&edge $&vs_flat $&period ]
    alter @VS_NEXT[pulse] = [ 0 $&vs_level $&next_delay $&edge $&edge $&vs_flat $&period ]

    tran 1p $&period 0 $&max_step
    showmod q : qco

    * Load VCE is VS less Y, driver VCE is Y
    let vce_load = v(VS) - v(Y)
    let vce_driver = v(Y)
    let ic_load = $load_collector * 1e6 / $&nx_load
    let ic_driver = $driver_collector * 1e6 / $&nx_driver

    * Measure over the run. A failed measure leaves its sentinel, and an aborted transient ends early.
    let run_vce_load = -1e30
    let run_vce_driver = -1e30
    let run_ic_load = -1e30
    let run_ic_driver = -1e30
    meas tran run_vce_load max vce_load
    meas tran run_vce_driver max vce_driver
    meas tran run_ic_load max ic_load
    meas tran run_ic_driver max ic_driver
    let measured = (run_vce_load gt -1e29) and (run_vce_driver gt -1e29)
    let measured = measured and (run_ic_load gt -1e29) and (run_ic_driver gt -1e29)

    * Gate oxide of the thin devices (both MN2 and the input) and the thick ones (both MN1), gate
    * against each of its terminals, bulk on VSS
    let gate_ml2 = max(max(abs(v(VS) - v(xdut.bl)), abs(v(VS) - v(Y))), abs(v(VS)))
    let gate_md2 = max(max(abs(v(Y) - v(xdut.bd)), abs(v(Y))), abs(v(Y)))
    let gate_ma = max(abs(v(A) - v(Y)), abs(v(A)))
    let thin_gate = max(max(gate_ml2, gate_md2), gate_ma)
    let thick_gate = max(max(abs(v(VGGL) - v(xdut.bl)), abs(v(VGGL))), max(abs(v(VGGD) - v(xdut.bd)), abs(v(VGGD))))
    let run_thin = -1e30
    let run_thick = -1e30
    meas tran run_thin max thin_gate
    meas tran run_thick max thick_gate
    let measured = measured and (run_thin gt -1e29) and (run_thick gt -1e29)
    if run_thin gt thin_greatest
      let thin_greatest = run_thin
    end
    if run_thick gt thick_greatest
      let thick_greatest = run_thick
    end
    let run_last = time[length(time) - 1]
    let measured = measured and (run_last gt period * 0.999)
    echo "run with $edge_ns ns edges and A at $&level V: VCE $&run_vce_load V (load), $&run_vce_driver V (driver), collector $&run_ic_load uA (load), $&run_ic_driver uA (driver)"
    if measured
      let runs = runs + 1
    else
      echo "the run with $edge_ns ns edges and A at $&level V ended early or was not measured"
    end

    * Keep the greatest of each, with its device and run
    if run_vce_load gt vce_greatest
      let vce_greatest = run_vce_load
      let vce_device = 0
      let vce_edge = $edge_ns
      let vce_input = level
    end
    if run_vce_driver gt vce_greatest
      let vce_greatest = run_vce_driver
      let vce_device = 1
      let vce_edge = $edge_ns
      let vce_input = level
    end
    if run_ic_load gt ic_greatest
      let ic_greatest = run_ic_load
      let ic_device = 0
      let ic_edge = $edge_ns
      let ic_input = level
    end
    if run_ic_driver gt ic_greatest
      let ic_greatest = run_ic_driver
      let ic_device = 1
      let ic_edge = $edge_ns
      let ic_input = level
    end
  end
end

* Figures, printed only when all six runs are measured
echo "runs = $&runs"
if runs eq 6
  echo "vce_greatest = $&vce_greatest"
  if vce_device eq 0
    echo "greatest VCE on the load npn13G2 (XQ1L), with $&vce_edge ns edges and A at $&vce_input V"
  else
    echo "greatest VCE on the driver npn13G2 (XQ1D), with $&vce_edge ns edges and A at $&vce_input V"
  end
  echo "ic_per_emitter_greatest = $&ic_greatest"
  if ic_device eq 0
    echo "greatest collector current on the load npn13G2 (XQ1L), with $&ic_edge ns edges and A at $&ic_input V"
  else
    echo "greatest collector current on the driver npn13G2 (XQ1D), with $&ic_edge ns edges and A at $&ic_input V"
  end
  echo "thin_gate_greatest = $&thin_greatest"
  echo "thick_gate_greatest = $&thick_greatest"
else
  echo "a run was not measured: the greatest VCE, collector current and gate voltages are not printed"
end
.endc

.end
