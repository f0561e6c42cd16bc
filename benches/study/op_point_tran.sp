Operating point study: inverter decisions in transients
* The runner writes corner.sp (models, temperature, vdd), point.sp (vs_high, vggl, vggd,
* max_step, shipped, level_count and level_0 onwards) and gate.spice (the extracted gate with the
* point's devices).

.include corner.sp
.include point.sp
.include gate.spice

.option gmin=1e-12

* Clock: the gate's VS rises at 0.5 ns over 0.5 ns and stays high to the end of the run, and the
* fan-out's VS follows 2.5 ns later
.param vs_delay = 0.5n
.param edge = 0.5n
.param fan_delay = 2.5n
.param stop = 11n
.csparam max_step = {max_step}
.csparam stop = {stop}
.csparam shipped = {shipped}
.csparam level_count = {level_count}

* Gate with its input held at one level, and one fan-out inverter with 2 fF on its output
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN Y FAN VGGD VGGL VS_FAN VDD 0 acs_mobile_inv_1
CFAN FAN 0 2f
VA A 0 0

* Clock phases, bias and supply
VS VS 0 PWL(0 0 {vs_delay} 0 {vs_delay + edge} {vs_high} {stop} {vs_high})
VS_FAN VS_FAN 0 PWL(0 0 {vs_delay + fan_delay} 0 {vs_delay + fan_delay + edge} {vs_high} {stop} {vs_high})
VGGD VGGD 0 {vggd}
VGGL VGGL 0 {vggl}
VDD VDD 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run each input level. A reset undoes every alter and save, so the input, the saved vectors (with
* the collector currents of the gate's load XQ1L and driver XQ1D) and qco are set after it. qco 0
* on every npn13G2 is a stated deviation from the kit's model card, and the shipped read leaves
* the card as it is. The counter lives in the constant plot, which each transient's plot replaces
* as the current one.
setplot const
let index = 0
while index lt level_count
  let level = level_$&index
  reset
  alter VA dc = $&level
  save v(Y) v(A) v(VS) v(VGGL) v(VGGD) v(xdut.bl) v(xdut.bd) @q.xdut.xq1l.qnpn13g2[ic] @q.xdut.xq1d.qnpn13g2[ic]
  if shipped eq 0
    foreach npn xdut.xq1l xdut.xq1d xfan.xq1l xfan.xq1d
      altermod $npn:npn13g2_nx_vbic qco = 0
    end
  end
  tran 1p $&stop 0 $&max_step
  showmod q : qco
  let load_collector = @q.xdut.xq1l.qnpn13g2[ic]
  let driver_collector = @q.xdut.xq1d.qnpn13g2[ic]
  wrdata tran_$&index v(Y) v(A) v(VS) v(VGGL) v(VGGD) v(xdut.bl) v(xdut.bd) load_collector driver_collector
  echo "transient $&index with A at $&level V written"
  setplot const
  let index = index + 1
end
.endc

.end
