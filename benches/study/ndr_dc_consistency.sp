NDR element DC consistency study
* Run ndr_dc_consistency: acs_ndr_1 held at fixed anode biases, its DC operating point against the
* transient at the same constant bias, at four maximum steps, with the kit's qco and with qco = 0.
* run_transient_model.sh writes corner.sp (models, .temp and vdd) into the run folder for each
* corner, copies the extracted netlist beside it and sets bias_ratio with ngspice -D.

.include corner.sp
.include acs_ndr_1.spice

* Element with its cathode at 0. VGGL and VS only pass through the cell, so they carry no current at
* a constant bias, and they are held at the bias and at 0.
XDUT A 0 VG VG VS VDD 0 acs_ndr_1
VA A 0 0.05
VG VG 0 {0.85 * vdd}
VS VS 0 0
VDD VDD 0 {vdd}

.option gmin=1e-12
.csparam vdd = {vdd}

.control
set num_threads=1

* Comparisons are written gt and lt, because > and < redirect output in a control block

if $?bias_ratio = 0
  set bias_ratio = 0.85
end
let bias = $bias_ratio * vdd
alter VG dc = $&bias

* Each qco setting in turn: the kit's card first, then qco = 0. The shipped runs come first because
* altermod holds until the next reset.
foreach zeroed 0 1
  if $zeroed eq 1
    altermod xdut.xq1:npn13g2_nx_vbic qco = 0
    set setting = zero
  else
    set setting = shipped
  end

  * DC operating point at each anode bias, with VBC at the device's base and collector pins
  foreach anode 0.05 0.1 0.3 0.4
    alter VA dc = $anode
    op
    let dc_current = -i(VA)
    let dc_vbc = v(xdut.b) - v(A)
    let qco_read = @xdut.xq1:npn13g2_nx_vbic[qco]
    echo "dc $setting $bias_ratio $anode $&dc_current $&dc_vbc $&qco_read"
  end

  * Transient at the same constant bias, read after 5 ns, or after 2 ns at 0.01 ps. The current at
  * time 0 is the transient's own operating point. A failed measure leaves its sentinel, and an
  * aborted transient ends early.
  foreach anode 0.05 0.1 0.3 0.4
    alter VA dc = $anode
    foreach step 10p 1p 0.1p 0.01p
      if $step eq 0.01p
        set read_time = 2n
      else
        set read_time = 5n
      end
      tran $step $read_time 0 $step
      let anode_current = -i(VA)
      let tran_start = anode_current[0]
      let tran_read = -1e30
      meas tran tran_read find anode_current at=$read_time
      let run_last = time[length(time) - 1]
      showmod q : qco
      let qco_read = @xdut.xq1:npn13g2_nx_vbic[qco]
      echo "settle $setting $bias_ratio $anode $step $read_time $&tran_start $&tran_read $&qco_read $&run_last"
    end
  end

  * One long read at each saturated bias, to show whether the transient creeps back to DC
  foreach anode 0.05 0.1
    alter VA dc = $anode
    tran 10p 200n 0 10p
    let anode_current = -i(VA)
    let early = -1e30
    let middle = -1e30
    let late = -1e30
    meas tran early find anode_current at=5n
    meas tran middle find anode_current at=50n
    meas tran late find anode_current at=200n
    let run_last = time[length(time) - 1]
    showmod q : qco
    let qco_read = @xdut.xq1:npn13g2_nx_vbic[qco]
    echo "long $setting $bias_ratio $anode 10p $&early $&middle $&late $&qco_read $&run_last"
  end
end
.endc

.end
