MOBILE inverter retention
* retention: how long a stored 1 of acs_mobile_inv_1 stays above its stated level while VS is held high

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param y_stated = 0.8

* Clock: VS rises once and stays high, and the fanout's VS follows a quarter period later
.param period = 10n
.param vs_delay = 0.5n
.param edge = 0.5n
.param edge_end = 200n
.param run_end = 100u

* Maximum step of the fine part, which the rule on transients accepts with qco at 0 (halved in a
* test)
.param max_step = 10p

.option gmin=1e-12
.csparam vs_delay = {vs_delay}
.csparam edge = {edge}
.csparam edge_end = {edge_end}
.csparam run_end = {run_end}
.csparam max_step = {max_step}
.csparam y_stated = {y_stated}

* Gate with A at 0, so that it stores a 1, and its fanout of three inverters with 2 fF each
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0

* Clock phases, bias and supply
VS VS 0 PWL(0 0 {vs_delay} 0 {vs_delay + edge} {vs_high})
VS_NEXT VS_NEXT 0 PWL(0 0 {vs_delay + period / 4} 0 {vs_delay + period / 4 + edge} {vs_high})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Set qco 0 on every npn13G2, a stated deviation from the kit's model card (the user guide's
* page on transients and the npn13G2 model). benches/npn_qco.py checks each table that showmod
* prints against the netlist.
foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end

* Run the first 200 ns at a 10 ps maximum step, then the rest at run_end / 50. With no tmax given,
* ngspice takes tstep as the maximum step, and run_end / 50 once nostepsizelimit is set; the resume
* sets the step anew. The fine part covers both edges, and past 200 ns the coarse step can move the
* figure. At an earlier design point (VGGD at 0.85 VDD, the driver's MN2 1.0 um wide, the kit's
* model as shipped) the figure at slow was 27496 ns, and 27623 ns with the whole run at a 10 ps
* maximum step (0.5 %); that comparison was not repeated at the present point.
stop when time > $&edge_end
tran $&max_step $&run_end
set nostepsizelimit
delete all
resume
showmod q : qco

* Times at which Y first rises above and then falls below its stated level
let vs_high_time = vs_delay + edge
let y_rise = -1
let y_fall = -1
meas tran y_rise when v(Y)=$&y_stated rise=1
if y_rise gt 0
  meas tran y_fall when v(Y)=$&y_stated fall=1 td=$&y_rise
end
let y_end = v(Y)[length(v(Y)) - 1]
let last_time = time[length(time) - 1]
echo "Y at the end of the run, $&last_time s: $&y_end V"

* Figure, or a lower bound where Y holds to the end of the run. An aborted transient gives neither.
let completed = last_time gt run_end * 0.999
let fell = completed and (y_rise gt 0) and (y_fall gt y_rise)
let held = completed and (y_rise gt 0) and (y_fall lt y_rise)
* retention_least_ns is the figure judged: the retention time where Y falls, the run's length where
* it holds, so that the stored 1 holds at least that long in either case
if fell
  let retention_ns = (y_fall - vs_high_time) * 1e9
  echo "retention_ns = $&retention_ns"
  echo "retention_least_ns = $&retention_ns"
end
if held
  let retention_lower_bound_ns = (last_time - vs_high_time) * 1e9
  echo "Y stays above its stated level to the end of the run: retention_ns is not printed"
  echo "retention_lower_bound_ns = $&retention_lower_bound_ns"
  echo "retention_least_ns = $&retention_lower_bound_ns"
end
if completed and (y_rise lt 0)
  echo "Y never rises above its stated level: retention_ns is not printed"
end
if not completed
  echo "the transient ended early, at $&last_time s: no retention figure is printed"
end
.endc

.end
