MOBILE inverter slow-edge study
* Run inv_slow_edge: the schematic inverter at the chosen point with A = 0, VS rising in 1 to
* 100 ns, Y read 2 ns after VS reaches its high level. run_inv.sh writes corner.sp.

.include corner.sp

.subckt ndr a k g
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1.4u ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQ1 a b k 0 npn13G2 Nx=1
.ends

.param edge = 1n
VGGL GL 0 {0.85 * vdd}
VGGD GD 0 {0.7 * vdd}
VS VS 0 PULSE(0 1.0 0.1n {edge} {edge} 200n 400n)
VA A 0 0
Xload VS Y GL ndr
Xdriver Y 0 GD ndr
XMA Y A 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Cy Y 0 2f
.option gmin=1e-12

.control
set num_threads=1

* Read Y 2 ns after the edge ends
foreach edge 1e-9 3e-9 10e-9 30e-9 100e-9
  alterparam edge = $edge
  reset
  let read = $edge + 2.1e-9
  let stop = read + 0.1e-9
  tran 1p $&stop 0 10p
  meas tran y_read find v(y) at=$&read
  echo "slow_edge $edge $&y_read"
end
.endc

.end
