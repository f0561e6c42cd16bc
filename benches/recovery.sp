MOBILE inverter over back-to-back evaluations
* recovery: acs_mobile_inv_1 clocked through six phases with the least stated VS low time, A
* taking 1, 0, 1, 1, 0, 0, so that each output level follows each, and Y read 2 ns after VS
* reaches its high level in every phase

* Operating point, as in mobile_inv; the stated least VS low time
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param edge = 0.5n
.param high_time = 3n
.param low_time = 10n
.param period = {2 * edge + high_time + low_time}
.param read_delay = 2n

* Maximum transient step, which the rule on transients accepts with qco at 0 (halved in a test)
.param max_step = 10p

.option gmin=1e-12
.csparam edge = {edge}
.csparam period = {period}
.csparam read_delay = {read_delay}
.csparam max_step = {max_step}

* Gate and its fanout of three inverters on the next phase, each with 2 fF on its output
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f

* A changes in the middle of a low time, in 50 ps
VA A 0 PWL(0 {vs_high} {period - low_time / 2} {vs_high} {period - low_time / 2 + 50p} 0
+ {2 * period - low_time / 2} 0 {2 * period - low_time / 2 + 50p} {vs_high}
+ {4 * period - low_time / 2} {vs_high} {4 * period - low_time / 2 + 50p} 0)

* Clock phases, bias and supply
VS VS 0 PULSE(0 {vs_high} 0 {edge} {edge} {high_time} {period})
VS_NEXT VS_NEXT 0 PULSE(0 {vs_high} {period / 4} {edge} {edge} {high_time} {period})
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

let stop = 6 * period
tran 1p $&stop 0 $&max_step
showmod q : qco
let last_time = time[length(time) - 1]

* Read every phase; A is 1 in phases 0, 2 and 3, and 0 in phases 1, 4 and 5
let y_high_least = 1e30
let y_low_greatest = -1e30
let phases_read = 0
foreach phase 0 1 2 3 4 5
  let read_time = $phase * period + edge + read_delay
  let phase_y = -1e30
  meas tran phase_y find v(Y) at=$&read_time
  echo "phase $phase: Y $&phase_y V"
  if phase_y gt -1e29
    let phases_read = phases_read + 1
    if ($phase eq 1) or ($phase eq 4) or ($phase eq 5)
      if phase_y lt y_high_least
        let y_high_least = phase_y
      end
    else
      if phase_y gt y_low_greatest
        let y_low_greatest = phase_y
      end
    end
  end
end

* Figures, printed only when the transient ran to its end and every phase was read
if (phases_read eq 6) and (last_time gt stop * 0.999)
  echo "y_high_least = $&y_high_least"
  echo "y_low_greatest = $&y_low_greatest"
else
  echo "the transient ended at $&last_time s or a phase was not read: no figure is printed"
end
.endc

.end
