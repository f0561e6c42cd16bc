MOBILE inverter step ladder
* Run inv_step_ladder: acs_mobile_inv_1 on its operating point at both inputs, at seven maximum
* steps from 10 to 0.1 ps, with the kit's qco and with qco = 0.
* run_transient_model.sh writes corner.sp (models, .temp and vdd) into the run folder for each
* corner and copies the extracted netlist beside it.

.include corner.sp
.include acs_mobile_inv_1.spice

* Gate with 2 fF on Y and no fan-out, VS 0 to 1.0 V with 0.5 ns edges, high from 1 ns to past the read
XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
CY Y 0 2f
VA A 0 0
VS VS 0 PULSE(0 1.0 0.5n 0.5n 0.5n 10n 20n)
VGGL VGGL 0 {0.85 * vdd}
VGGD VGGD 0 {0.7 * vdd}
VDD VDD 0 {vdd}

.option gmin=1e-12

.control
set num_threads=1

* Keep only what is read: Y, both base nodes and both collector currents
save v(Y) v(xdut.bl) v(xdut.bd) @q.xdut.xq1l.qnpn13g2[ic] @q.xdut.xq1d.qnpn13g2[ic]

* Each qco setting in turn: the kit's card first, then qco = 0 on both npn13G2 instances. The
* shipped runs come first because altermod holds until the next reset.
foreach zeroed 0 1
  if $zeroed eq 1
    foreach npn xdut.xq1l xdut.xq1d
      altermod $npn:npn13g2_nx_vbic qco = 0
    end
    set setting = zero
  else
    set setting = shipped
  end

  * Read Y and both base nodes 5 ns after VS reaches its high level, and both collector peaks. A failed measure leaves its sentinel, and an aborted transient ends early.
  foreach input 0 1.0
    alter VA dc = $input
    foreach step 10p 5p 2p 1p 0.5p 0.2p 0.1p
      tran $step 6n 0 $step
      let y_read = -1e30
      let load_base = -1e30
      let driver_base = -1e30
      let load_peak = -1e30
      let driver_peak = -1e30
      meas tran y_read find v(Y) at=6n
      meas tran load_base find v(xdut.bl) at=6n
      meas tran driver_base find v(xdut.bd) at=6n
      meas tran load_peak max @q.xdut.xq1l.qnpn13g2[ic]
      meas tran driver_peak max @q.xdut.xq1d.qnpn13g2[ic]
      let run_last = time[length(time) - 1]
      showmod q : qco
      let load_qco = @xdut.xq1l:npn13g2_nx_vbic[qco]
      let driver_qco = @xdut.xq1d:npn13g2_nx_vbic[qco]
      echo "ladder $setting $input $step $&y_read $&load_peak $&driver_peak $&load_base $&driver_base $&load_qco $&driver_qco $&run_last"
    end
  end
end
.endc

.end
