MOBILE NMAJ3 swing and stress
* nmaj3_gate: Y of acs_mobile_nmaj3_1 for every input pattern over the stated VS edges, and the
* collector-emitter voltage, collector current and gate-oxide voltage of its devices

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6

* Clock: one VS high phase of the gate, and its fanout's phase a quarter period later
.param period = 10n
.param vs_delay = 0.5n
.param vs_flat = 3n
.param read_delay = 2n

* Maximum transient step, which the rule on transients accepts with qco at 0 (halved in a test)
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam period = {period}
.csparam vs_delay = {vs_delay}
.csparam vs_flat = {vs_flat}
.csparam read_delay = {read_delay}
.csparam nx_load = 2
.csparam nx_driver = 1
.csparam max_step = {max_step}

* Gate, its inputs and its fanout of three inverters, each with 2 fF on its output
XDUT A B C Y VGGD VGGL VS VDD 0 acs_mobile_nmaj3_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0
VB B 0 0
VC C 0 0

* Clock phases, bias and supply
VS VS 0 PULSE(0 {vs_high} {vs_delay} 0.5n 0.5n {vs_flat} {period})
VS_NEXT VS_NEXT 0 PULSE(0 {vs_high} {vs_delay + period / 4} 0.5n 0.5n {vs_flat} {period})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Make the loop's state before the first transient, so that it lives in the constant plot
let vs_level = $&vs_high
let next_delay = vs_delay + period / 4
let runs = 0
let y_high_least = 1e30
let y_low_greatest = -1e30
let vce_greatest = -1e30
let ic_greatest = -1e30
let thin_greatest = -1e30
let thick_greatest = -1e30

* Run each stated VS edge with every input pattern
foreach edge_ns 0.5 1.0
  foreach bit_a 0 1
  foreach bit_b 0 1
  foreach bit_c 0 1
    let edge = $edge_ns * 1e-9
    let read = vs_delay + edge + read_delay
    let level_a = $bit_a * vs_level
    let level_b = $bit_b * vs_level
    let level_c = $bit_c * vs_level
    let expected = ($bit_a + $bit_b + $bit_c) lt 2
    reset
    alter VA dc = $&level_a
    alter VB dc = $&level_b
    alter VC dc = $&level_c
    alter @VS[pulse] = [ 0 $&vs_level $&vs_delay $&edge $&edge $&vs_flat $&period ]
    alter @VS_NEXT[pulse] = [ 0 $&vs_level $&next_delay $&edge $&edge $&vs_flat $&period ]
    save all @q.xdut.xq1l.qnpn13g2[ic] @q.xdut.xq1d.qnpn13g2[ic]

    * Set qco 0 on every npn13G2, a stated deviation from the kit's model card, again after each
    * reset, which restores the card. benches/npn_qco.py checks each table that showmod prints.
    foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
      altermod $npn:npn13g2_nx_vbic qco = 0
    end
    tran 1p $&period 0 $&max_step
    showmod q : qco

    * Load VCE is VS less Y, driver VCE is Y
    let vce_load = v(VS) - v(Y)
    let vce_driver = v(Y)
    let ic_load = @q.xdut.xq1l.qnpn13g2[ic] * 1e6 / nx_load
    let ic_driver = @q.xdut.xq1d.qnpn13g2[ic] * 1e6 / nx_driver

    * Gate oxide of the thin devices (both MN2 and the three inputs) and the thick ones (both MN1),
    * gate against each of its terminals, bulk on VSS
    let gate_ml2 = max(max(abs(v(VS) - v(xdut.bl)), abs(v(VS) - v(Y))), abs(v(VS)))
    let gate_md2 = max(abs(v(Y) - v(xdut.bd)), abs(v(Y)))
    let gate_a = max(abs(v(A) - v(Y)), abs(v(A)))
    let gate_b = max(abs(v(B) - v(Y)), abs(v(B)))
    let gate_c = max(abs(v(C) - v(Y)), abs(v(C)))
    let thin_gate = max(max(gate_ml2, gate_md2), max(max(gate_a, gate_b), gate_c))
    let thick_gate = max(max(abs(v(VGGL) - v(xdut.bl)), abs(v(VGGL))), max(abs(v(VGGD) - v(xdut.bd)), abs(v(VGGD))))

    * Measure over the run. A failed measure leaves its sentinel, and an aborted transient ends early.
    let run_y = -1e30
    let run_vce_load = -1e30
    let run_vce_driver = -1e30
    let run_ic_load = -1e30
    let run_ic_driver = -1e30
    let run_thin = -1e30
    let run_thick = -1e30
    meas tran run_y find v(Y) at=$&read
    meas tran run_vce_load max vce_load
    meas tran run_vce_driver max vce_driver
    meas tran run_ic_load max ic_load
    meas tran run_ic_driver max ic_driver
    meas tran run_thin max thin_gate
    meas tran run_thick max thick_gate
    let measured = (run_y gt -1e29) and (run_vce_load gt -1e29) and (run_vce_driver gt -1e29)
    let measured = measured and (run_ic_load gt -1e29) and (run_ic_driver gt -1e29)
    let measured = measured and (run_thin gt -1e29) and (run_thick gt -1e29)
    let run_last = time[length(time) - 1]
    let measured = measured and (run_last gt period * 0.999)
    echo "run with $edge_ns ns edges and A B C = $bit_a$bit_b$bit_c: Y $&run_y V, VCE $&run_vce_load V (load), $&run_vce_driver V (driver), collector $&run_ic_load uA (load), $&run_ic_driver uA (driver)"
    if measured
      let runs = runs + 1
    else
      echo "the run with $edge_ns ns edges and A B C = $bit_a$bit_b$bit_c ended early or was not measured"
    end

    * Keep the least 1, the greatest 0 and the greatest stress
    if expected
      if run_y lt y_high_least
        let y_high_least = run_y
      end
    else
      if run_y gt y_low_greatest
        let y_low_greatest = run_y
      end
    end
    let vce_greatest = max(vce_greatest, max(run_vce_load, run_vce_driver))
    let ic_greatest = max(ic_greatest, max(run_ic_load, run_ic_driver))
    let thin_greatest = max(thin_greatest, run_thin)
    let thick_greatest = max(thick_greatest, run_thick)
  end
  end
  end
end

* Figures, printed only when all sixteen runs are measured
echo "runs = $&runs"
if runs eq 16
  echo "y_high_least = $&y_high_least"
  echo "y_low_greatest = $&y_low_greatest"
  echo "vce_greatest = $&vce_greatest"
  echo "ic_per_emitter_greatest = $&ic_greatest"
  echo "thin_gate_greatest = $&thin_greatest"
  echo "thick_gate_greatest = $&thick_greatest"
else
  echo "a run was not measured: no figure is printed"
end
.endc

.end
