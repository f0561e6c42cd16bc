MOBILE inverter four-phase chain
* inv_chain: four acs_mobile_inv_1 in a chain on four VS phases, with a fifth as the last one's
* load, clocked through a fixed 20-bit PRBS at each period of a descending list until one fails
* Point count: each period T runs 1 ns + 21 T at a 10 ps maximum step, 160300 points for
* the whole list of 76 ns, fewer where a period fails or lies below shortest_period (42100 points
* at 20 ns alone); the step-halving test runs one period

* Operating point
.param vs_high = 1.0
.param vggl = 1.6
.param vggd = 1.6
.param a_high = {vs_high}

* Read levels of a valid 0 and a valid 1
.param level_0 = 0.2
.param level_1 = 0.8

* Clock: phase k rises k quarter periods after phase 0, and each is high for half a period between
* the midpoints of its edges. The period is set for each run from the list in the control block.
.param period = 20n
.param edge = 0.5n
.param start = 1n
.param max_step = 10p

* Periods below this one are not tried (20n runs the least stated VS low time alone)
.param shortest_period = 4n

.option gmin=1e-12
.csparam level_0 = {level_0}
.csparam level_1 = {level_1}
.csparam edge = {edge}
.csparam start = {start}
.csparam max_step = {max_step}
.csparam shortest_period = {shortest_period}

* Chain of four stages, each Y straight to the next A
XSTAGE0 A Y0 VGGD0 VGGL0 VS0 VDD 0 acs_mobile_inv_1
XSTAGE1 Y0 Y1 VGGD1 VGGL1 VS1 VDD 0 acs_mobile_inv_1
XSTAGE2 Y1 Y2 VGGD2 VGGL2 VS2 VDD 0 acs_mobile_inv_1
XSTAGE3 Y2 Y3 VGGD3 VGGL3 VS3 VDD 0 acs_mobile_inv_1

* Fifth stage, the fourth's load on phase 0, with its own sources so that its energy stays out
XSTAGE4 Y3 Y4 VGGD4 VGGL4 VS4 VDD 0 acs_mobile_inv_1

* Clock phases, one source a stage
VS0 VS0 0 PULSE(0 {vs_high} {start} {edge} {edge} {period / 2 - edge} {period})
VS1 VS1 0 PULSE(0 {vs_high} {start + period / 4} {edge} {edge} {period / 2 - edge} {period})
VS2 VS2 0 PULSE(0 {vs_high} {start + period / 2} {edge} {edge} {period / 2 - edge} {period})
VS3 VS3 0 PULSE(0 {vs_high} {start + 3 * period / 4} {edge} {edge} {period / 2 - edge} {period})
VS4 VS4 0 PULSE(0 {vs_high} {start} {edge} {edge} {period / 2 - edge} {period})

* Bias, one source a stage and line
VGGL0 VGGL0 0 {vggl}
VGGL1 VGGL1 0 {vggl}
VGGL2 VGGL2 0 {vggl}
VGGL3 VGGL3 0 {vggl}
VGGL4 VGGL4 0 {vggl}
VGGD0 VGGD0 0 {vggd}
VGGD1 VGGD1 0 {vggd}
VGGD2 VGGD2 0 {vggd}
VGGD3 VGGD3 0 {vggd}
VGGD4 VGGD4 0 {vggd}
VDD VDD 0 {vdd}

* PRBS7, x^7 + x^6 + 1 from seed 1011010, first 20 bits (python3 benches/inv_chain.py --source).
* Bit n holds from the middle of phase 0's low time before its rise n to the middle after it.
VA A 0 PWL(0 {a_high}
+ {start + 0.75 * period - edge / 2} {a_high} {start + 0.75 * period + edge / 2} 0
+ {start + 1.75 * period - edge / 2} 0 {start + 1.75 * period + edge / 2} {a_high}
+ {start + 2.75 * period - edge / 2} {a_high} {start + 2.75 * period + edge / 2} {a_high}
+ {start + 3.75 * period - edge / 2} {a_high} {start + 3.75 * period + edge / 2} 0
+ {start + 4.75 * period - edge / 2} 0 {start + 4.75 * period + edge / 2} {a_high}
+ {start + 5.75 * period - edge / 2} {a_high} {start + 5.75 * period + edge / 2} 0
+ {start + 6.75 * period - edge / 2} 0 {start + 6.75 * period + edge / 2} {a_high}
+ {start + 7.75 * period - edge / 2} {a_high} {start + 7.75 * period + edge / 2} {a_high}
+ {start + 8.75 * period - edge / 2} {a_high} {start + 8.75 * period + edge / 2} 0
+ {start + 9.75 * period - edge / 2} 0 {start + 9.75 * period + edge / 2} {a_high}
+ {start + 10.75 * period - edge / 2} {a_high} {start + 10.75 * period + edge / 2} {a_high}
+ {start + 11.75 * period - edge / 2} {a_high} {start + 11.75 * period + edge / 2} {a_high}
+ {start + 12.75 * period - edge / 2} {a_high} {start + 12.75 * period + edge / 2} {a_high}
+ {start + 13.75 * period - edge / 2} {a_high} {start + 13.75 * period + edge / 2} 0
+ {start + 14.75 * period - edge / 2} 0 {start + 14.75 * period + edge / 2} {a_high}
+ {start + 15.75 * period - edge / 2} {a_high} {start + 15.75 * period + edge / 2} {a_high}
+ {start + 16.75 * period - edge / 2} {a_high} {start + 16.75 * period + edge / 2} 0
+ {start + 17.75 * period - edge / 2} 0 {start + 17.75 * period + edge / 2} 0
+ {start + 18.75 * period - edge / 2} 0 {start + 18.75 * period + edge / 2} 0)

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

* Keep the loop's vectors in the constant plot, and destroy each transient's plot after reading it.
* The periods are a list of words, since a vector of one element can't be indexed.
setplot const
set periods = ( 20n 16n 12n 10n 8n 6n 4n )
compose bits values 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0
let bit_count = length(bits)
echo chain periods_s $periods
echo chain bits $&bits
echo chain levels $&level_0 $&level_1
echo chain shortest_s $&shortest_period

foreach period_text $periods
  let period_now = $period_text
  if period_now lt shortest_period * 0.999
    break
  end
  let period_ns = period_now * 1e9
  let run_end = start + (bit_count + 1) * period_now
  echo "chain: running the PRBS at a $&period_ns ns period"

  * Set the period, and qco 0 on every npn13G2 again, since reset restores the kit's value
  alterparam period = $&period_now
  reset
  foreach npn xstage0.xq1l xstage0.xq1d xstage1.xq1l xstage1.xq1d xstage2.xq1l xstage2.xq1d
  + xstage3.xq1l xstage3.xq1d xstage4.xq1l xstage4.xq1d
    altermod $npn:npn13g2_nx_vbic qco = 0
  end

  save v(y0) v(y1) v(y2) v(y3) v(vs0) v(vs1) v(vs2) v(vs3) v(vggl0) v(vggl1) v(vggl2) v(vggl3)
  + v(vggd0) v(vggd1) v(vggd2) v(vggd3) i(vs0) i(vs1) i(vs2) i(vs3) i(vggl0) i(vggl1) i(vggl2)
  + i(vggl3) i(vggd0) i(vggd1) i(vggd2) i(vggd3)
  tran $&max_step $&run_end 0 $&max_step
  showmod q : qco
  let run_last = time[length(time) - 1]
  if run_last lt run_end * 0.999
    echo "chain short period_ns $&period_ns ended_at $&run_last"
  end

  * Read each stage as the next phase reaches its high level
  let wrong = 0
  let bit = 0
  while bit lt bit_count
    let bit_right = 1
    let inverted = 1
    foreach stage 0 1 2 3
      let read_time = start + bit * period_now + ($stage + 1) * period_now / 4 + edge
      let chain_y = -1e30
      meas tran chain_y find v(y$stage) at=$&read_time
      if chain_y gt -1e29
        echo chain read period_ns $&period_ns bit $&bit stage $stage y $&chain_y
      else
        echo chain read period_ns $&period_ns bit $&bit stage $stage y missing
      end
      let expected = abs(bits[bit] - inverted)
      let right = (expected gt 0.5) * (chain_y ge level_1) + (expected lt 0.5) * (chain_y le level_0) * (chain_y gt -1e29)
      let bit_right = bit_right * right
      let inverted = 1 - inverted
    end
    let wrong = wrong + 1 - bit_right
    let bit = bit + 1
  end
  echo chain wrong period_ns $&period_ns bits $&wrong

  * Integrate each stage's source power over its own 20 periods
  foreach stage 0 1 2 3
    let window_start = start + $stage * period_now / 4
    let window_end = window_start + bit_count * period_now
    foreach source vs vggl vggd
      let power = -v($source$stage) * i($source$stage)
      let chain_energy = -1e30
      meas tran chain_energy integ power from=$&window_start to=$&window_end
      if chain_energy gt -1e29
        echo chain energy period_ns $&period_ns stage $stage source $source joules $&chain_energy
      else
        echo chain energy period_ns $&period_ns stage $stage source $source joules missing
      end
    end
  end

  * Stop at the first period with a wrong bit
  if wrong gt 0
    set chain_failed = 1
  else
    set chain_failed = 0
  end
  setplot const
  destroy all
  if $chain_failed eq 1
    break
  end
end
echo chain done
.endc

.end
