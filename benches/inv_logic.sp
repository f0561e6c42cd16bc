MOBILE inverter logic vectors
* inv_logic: Y of acs_mobile_inv_1 at the end of every vector that signoff logic judges, with the
* sources, bias, load and vector length of its [[cell]] entry, qco = 0 on each npn13G2 and a 10 ps
* maximum step, then once more at 5 ps
* Point count: 540 ns over 10 ps is 54000 points, and the halved run 108000; about 30 s a corner

* Operating point, as the [[cell]] entry states it
.param vs_high = 1.0
.param a_high = 1.0
.param vggl = 1.6
.param vggd = 1.6

* Vectors of 60 ns. Every source moves across 0.5 ns centred on the start of its vector, as in
* the deck that signoff logic writes, and Y is read 0.25 ns before the next vector's edges.
.param vector = 60n
.param edge = 0.5n
.param max_step = 10p
.param y_low = 0.2
.param y_high = 0.8

.option gmin=1e-12
.csparam vector = {vector}
.csparam edge = {edge}
.csparam max_step = {max_step}
.csparam y_low = {y_low}
.csparam y_high = {y_high}

* Gate with 2 fF on Y, as signoff logic loads it
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
CY Y 0 2f

* Vectors 0 to 8: VS=0 A=0, VS=1, VS=0, A=1, VS=1, VS=0, A=0, VS=1, VS=0
VA A 0 PWL(0 0 {3 * vector - edge / 2} 0 {3 * vector + edge / 2} {a_high}
+ {6 * vector - edge / 2} {a_high} {6 * vector + edge / 2} 0)
VS VS 0 PWL(0 0 {vector - edge / 2} 0 {vector + edge / 2} {vs_high}
+ {2 * vector - edge / 2} {vs_high} {2 * vector + edge / 2} 0
+ {4 * vector - edge / 2} 0 {4 * vector + edge / 2} {vs_high}
+ {5 * vector - edge / 2} {vs_high} {5 * vector + edge / 2} 0
+ {7 * vector - edge / 2} 0 {7 * vector + edge / 2} {vs_high}
+ {8 * vector - edge / 2} {vs_high} {8 * vector + edge / 2} 0)
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Set qco 0 on both npn13G2, a stated deviation from the kit's model card (the user guide's page
* on transients and the npn13G2 model). benches/npn_qco.py checks each table that showmod prints
* against the netlist.
foreach npn xdut.xq1l xdut.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end

* Keep the figures of both runs in the constant plot, which every transient's plot can see
setplot const
let run_end = 9 * vector

* Start every entry at 0, since vector(9) counts from 0 to 8
let levels = 0 * vector(9)
let levels_halved = 0 * vector(9)
let read = 0 * vector(9)
let read_halved = 0 * vector(9)

* Run the vectors at the stated step and at half of it
foreach divisor 1 2
  let run_step = max_step / $divisor
  tran 1p $&run_end 0 $&run_step
  showmod q : qco

  * Read Y at the end of vectors 1 to 8. A failed measure leaves its sentinel, and an aborted
  * transient ends early.
  let run_last = time[length(time) - 1]
  let index = 1
  while index lt 9
    let read_time = (index + 1) * vector - edge / 2
    let run_y = -1e30
    meas tran run_y find v(Y) at=$&read_time
    if (run_y gt -1e29) and (run_last gt run_end * 0.999)
      if $divisor eq 1
        let levels[index] = run_y
        let read[index] = 1
      else
        let levels_halved[index] = run_y
        let read_halved[index] = 1
      end
    else
      echo "vector $&index of the run at max_step / $divisor ended early or Y was not read"
    end
    let index = index + 1
  end
end

* Print each level, and the halving figures only when every vector of both runs is read
let index = 1
while index lt 9
  if read[index] gt 0.5
    let level = levels[index]
    echo "y_$&index = $&level"
  end
  if read_halved[index] gt 0.5
    let level = levels_halved[index]
    echo "halved_y_$&index = $&level"
  end
  let index = index + 1
end
if (vecmin(read[1,8]) gt 0.5) and (vecmin(read_halved[1,8]) gt 0.5)
  let halving_move = vecmax(abs(levels - levels_halved))

  * Name each level's state, 1 at or above the 1 level, 2 between the levels and 0 otherwise
  let state = (levels ge y_high) + 2 * (levels gt y_low) * (levels lt y_high)
  let state_halved = (levels_halved ge y_high) + 2 * (levels_halved gt y_low) * (levels_halved lt y_high)
  let halving_decisions = 9 * mean(state ne state_halved)
  echo "halving_move = $&halving_move"
  echo "halving_decisions = $&halving_decisions"
else
  echo "a vector was not read in both runs: halving_move and halving_decisions are not printed"
end
.endc

.end
