MOBILE inverter input turnover
* inv_turnover: the input level of acs_mobile_inv_1 at which its decision turns from 1 to 0, and the
* noise margins it leaves to the stated 0 and 1 levels
* Point count: 3.5 ns over 10 ps is 350 points a run, 21 coarse runs and 6 refining runs a corner

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param level_0 = 0.2
.param level_1 = 0.8

* Clock: one VS edge, read 2 ns after VS reaches its high level
.param vs_delay = 0.5n
.param edge = 0.5n
.param read_after = 2n
.param max_step = 10p

.option gmin=1e-12
.csparam vs_high = {vs_high}
.csparam level_0 = {level_0}
.csparam level_1 = {level_1}
.csparam read_at = {vs_delay + edge + read_after}
.csparam run_end = {vs_delay + edge + read_after + 0.5n}
.csparam max_step = {max_step}
.csparam coarse_step = 0.05
.csparam refinements = 6

* Gate with its input at a held level and its fanout of three inverters, whose VS stays low
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL 0 VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL 0 VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL 0 VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0

* Clock, bias and supply
VS VS 0 PWL(0 0 {vs_delay} 0 {vs_delay + edge} {vs_high} 1 {vs_high})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Decide at the middle of the two levels, so that a level between them still has a side
let middle = (level_0 + level_1) / 2
let runs = 0
let read_runs = 0
let turnovers = 0
let last_decision = -1
let below = -1
let above = -1

* Sweep the input from 0 to the VS high level, one run a level
let steps = floor(vs_high / coarse_step + 0.5)
let index = 0
while index le steps
  let level = index * coarse_step
  alter VA dc = $&level
  foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
    altermod $npn:npn13g2_nx_vbic qco = 0
  end
  tran 1p $&run_end 0 $&max_step
  showmod q : qco
  let runs = runs + 1
  let found_y = -1e30
  meas tran found_y find v(Y) at=$&read_at
  if found_y gt -1e29
    let read_runs = read_runs + 1
    let decision = found_y gt middle
    echo "input $&level V: Y $&found_y V"
    if (last_decision ge 0) and (decision ne last_decision)
      let turnovers = turnovers + 1
      if (last_decision eq 1) and (below lt 0)
        let below = level - coarse_step
        let above = level
      end
    end
    let last_decision = decision
  else
    echo "input $&level V: Y was not read"
  end
  destroy all
  let index = index + 1
end

* Halve the first 1-to-0 bracket a stated number of times
let refined = 0
if above gt 0
  let count = 0
  while count lt refinements
    let level = (below + above) / 2
    alter VA dc = $&level
    foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
      altermod $npn:npn13g2_nx_vbic qco = 0
    end
    tran 1p $&run_end 0 $&max_step
    showmod q : qco
    let found_y = -1e30
    meas tran found_y find v(Y) at=$&read_at
    if found_y gt -1e29
      let refined = refined + 1
      echo "input $&level V: Y $&found_y V"
      if found_y gt middle
        let below = level
      else
        let above = level
      end
    end
    destroy all
    let count = count + 1
  end
end

* Figures, printed only when every run was read and the decision turned from 1 to 0
echo "turnovers = $&turnovers"
if (read_runs eq runs) and (refined eq refinements) and (above gt 0)
  let turnover = (below + above) / 2
  let margin_low = turnover - level_0
  let margin_high = level_1 - turnover
  echo "turnover = $&turnover"
  echo "noise_margin_low = $&margin_low"
  echo "noise_margin_high = $&margin_high"
else
  echo "a run was not read, or the decision never turned from 1 to 0: the turnover is not printed"
end
.endc

.end
