MOBILE inverter swing and VS window
* mobile_inv: Y of acs_mobile_inv_1 at both inputs over the stated VS edges, and the VS window
* from the gate's own load and driver curves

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

* The valley current is a few picoamperes, where gmin shunts every junction, so gmin is stated
.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam period = {period}
.csparam vs_delay = {vs_delay}
.csparam vs_flat = {vs_flat}
.csparam read_delay = {read_delay}
.csparam max_step = {max_step}
.csparam sweep_end = 1.3
.csparam sweep_step = 0.002

* Gate, its input and its fanout of three inverters, each with 2 fF on its output
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0

* Load and driver curves from one swept source, each through its own ammeters. The load's VS is
* swept with Y and A at 0. The driver's Y is swept with VS tied to it and A at 0. The load's base
* current then enters by VGGL and leaves by both VS and Y back into the swept source, so the
* driver's anode current is what Y and VS take plus what VGGL gives, each through an ammeter of
* that instance.
XLOAD_IV 0 0 VGGD VGGL LOAD_PORT VDD 0 acs_mobile_inv_1
XDRIVER_IV 0 DRIVER_PORT VGGD DRIVER_VGGL DRIVER_VS VDD 0 acs_mobile_inv_1
VSWEEP SWEEP 0 0
VLOAD_IN SWEEP LOAD_PORT 0
VDRIVER_IN SWEEP DRIVER_PORT 0
VDRIVER_VS SWEEP DRIVER_VS 0
VDRIVER_VGGL VGGL DRIVER_VGGL 0

* Clock phases, bias and supply
VS VS 0 PULSE(0 {vs_high} {vs_delay} 0.5n 0.5n {vs_flat} {period})
VS_NEXT VS_NEXT 0 PULSE(0 {vs_high} {vs_delay + period / 4} 0.5n 0.5n {vs_flat} {period})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

let vs_level = $&vs_high

* Sweep the load's VS and the driver's Y together. The sweep runs ahead of the transients, because
* a DC sweep after a transient in the same session gave a linear curve of about 0.7 mS.
dc VSWEEP 0 $&sweep_end $&sweep_step
let load = i(VLOAD_IN)
let driver = i(VDRIVER_IN) + i(VDRIVER_VS) + i(VDRIVER_VGGL)
let sweep_first = vecmin(v(SWEEP))
let sweep_last = vecmax(v(SWEEP))
let sweep_pitch = v(SWEEP)[1] - v(SWEEP)[0]

* Each curve's peak and valley, as ndr_iv finds them
meas dc load_ip max load
meas dc load_vp max_at load
meas dc load_iv min load from=$&load_vp
meas dc load_vv min_at load from=$&load_vp
meas dc load_end find load at=$&sweep_last
let load_peak = (load_vp gt sweep_first + sweep_pitch / 2) and (load_iv lt load_ip)
let load_valley = load_peak and (load_end gt load_iv)
meas dc driver_ip max driver
meas dc driver_vp max_at driver
meas dc driver_iv min driver from=$&driver_vp
meas dc driver_vv min_at driver from=$&driver_vp
meas dc driver_end find driver at=$&sweep_last
let driver_peak = (driver_vp gt sweep_first + sweep_pitch / 2) and (driver_iv lt driver_ip)
let driver_valley = driver_peak and (driver_end gt driver_iv)

* Window figures, printed only where both peaks, or both valleys, lie inside the sweep. For two
* unequal elements the window is Vp(load) + Vp(driver) < VS < Vv(load) + Vv(driver), which is
* 2 Vp < VS < 2 Vv for equal ones.
if load_peak and driver_peak
  let vp_sum = load_vp + driver_vp
  let vs_above_vp_sum = vs_level - vp_sum
  echo "vp_sum = $&vp_sum"
  echo "vs_above_vp_sum = $&vs_above_vp_sum"
else
  echo "a curve has no peak inside the sweep: vp_sum and vs_above_vp_sum are not printed"
end
if load_valley and driver_valley
  let vv_sum = load_vv + driver_vv
  let vs_below_vv_sum = vv_sum - vs_level
  echo "vv_sum = $&vv_sum"
  echo "vs_below_vv_sum = $&vs_below_vv_sum"
else
  echo "a curve has no valley inside the sweep: vv_sum and vs_below_vv_sum are not printed"
end

* Set qco 0 on every npn13G2, a stated deviation from the kit's model card (the user guide's
* page on transients and the npn13G2 model). benches/npn_qco.py checks each table that showmod
* prints against the netlist.
foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
+ xload_iv.xq1l xload_iv.xq1d xdriver_iv.xq1l xdriver_iv.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end

* Keep the running figures in the constant plot, which every transient's plot can see
setplot const
let next_delay = vs_delay + period / 4
let high_runs = 0
let low_runs = 0
let y_high_least = 1e30
let y_low_greatest = -1e30

* Run each stated VS edge with A at 0 and at the VS high level
foreach edge_ns 0.5 0.7 1.0
  foreach input 0 1
    let edge = $edge_ns * 1e-9
    let level = $input * vs_level
    let read_time = vs_delay + edge + read_delay
    alter VA dc = $&level
    alter @VS[pulse] = [ 0 $&vs_level $&vs_delay $&edge $&edge $&vs_flat $&period ]
    alter @VS_NEXT[pulse] = [ 0 $&vs_level $&next_delay $&edge $&edge $&vs_flat $&period ]

    tran 1p $&period 0 $&max_step
    showmod q : qco

    * Read Y a fixed time after VS reaches its high level. A failed measure leaves its sentinel, and
    * an aborted transient ends early.
    let run_y = -1e30
    meas tran run_y find v(Y) at=$&read_time
    let run_last = time[length(time) - 1]
    echo "run with $edge_ns ns edges and A at $&level V: Y $&run_y V"
    if (run_y gt -1e29) and (run_last gt period * 0.999)
      if $input eq 0
        let high_runs = high_runs + 1
        if run_y lt y_high_least
          let y_high_least = run_y
        end
      else
        let low_runs = low_runs + 1
        if run_y gt y_low_greatest
          let y_low_greatest = run_y
        end
      end
    else
      echo "the run with $edge_ns ns edges and A at $&level V ended early or Y was not read"
    end
  end
end

* Swing figures, printed only when all three runs of the input are read
if high_runs eq 3
  echo "y_high_least = $&y_high_least"
else
  echo "a run with A at 0 was not read: y_high_least is not printed"
end
if low_runs eq 3
  echo "y_low_greatest = $&y_low_greatest"
else
  echo "a run with A at the VS high level was not read: y_low_greatest is not printed"
end
.endc

.end
