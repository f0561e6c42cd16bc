NDR element peak current mismatch
* Run ndr_mismatch: Ip at VG 1.0 and 1.1 V, nominal and 50 mismatch samples

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch

* Element with mismatch per device
.subckt ndr a k g mn1=1 mn2=1 q1=1
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 mm_ok={mn1}
XMN2 b a k 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 mm_ok={mn2}
XQ1 a b k 0 npn13G2 Nx=1 mm_ok={q1}
.ends

* Anode sweep and bias
VA A 0 0
VG G 0 1.0

* Nominal elements
Vnom A Anom 0
Xnom Anom 0 G ndr mn1=0 mn2=0 q1=0
Vvt_plus A Avt_plus 0
Xvt_plus Avt_plus 0 G ndr mn1=0 mn2=0 q1=0
Vvt_minus A Avt_minus 0
Xvt_minus Avt_minus 0 G ndr mn1=0 mn2=0 q1=0

* Sampled elements
Vall A Aall 0
Xall Aall 0 G ndr
Vmn1 A Amn1 0
Xmn1 Amn1 0 G ndr mn2=0 q1=0
Vmn2 A Amn2 0
Xmn2 Amn2 0 G ndr mn1=0 q1=0
Vq1 A Aq1 0
Xq1 Aq1 0 G ndr mn1=0 mn2=0

.control
set num_threads=1

* Default to 50 samples at both biases
* run_study.sh sets sample_count, seed_base and sample_vg with ngspice -D for its other runs.
if $?sample_count = 0
  set sample_count = 50
end
if $?seed_base = 0
  set seed_base = 1000
end
if $?sample_vg = 0
  set sample_vg = ( "1.0" "1.1" )
end

* Shift MN1 threshold by 10 mV
alter @n.xvt_plus.xmn1.nsg13_lv_nmos[delvto] = 0.01
alter @n.xvt_minus.xmn1.nsg13_lv_nmos[delvto] = -0.01

* Sweep nominal elements
foreach vg 1.0 1.1
  alter VG dc = $vg
  dc VA 0 1.2 1m
  meas dc ip_nom max i(vnom)
  meas dc vp_nom max_at i(vnom)
  meas dc ip_plus max i(vvt_plus)
  meas dc ip_minus max i(vvt_minus)
  echo "$vg $&ip_nom $&vp_nom $&ip_plus $&ip_minus" >> ndr_nominal.txt
end

* Draw mismatch samples
* The agauss draws are made when the netlist is read, and set rndseed alone
* does not repeat them, so every sample calls setseed and then mc_source.
* Loop vectors live in the const plot, because every dc run opens a new plot.
setplot const
let sample = 1
while sample <= $sample_count
  let seed = $seed_base + sample
  setseed $&seed
  mc_source
  setplot const
  let dvt_mn1 = @n.xmn1.xmn1.nsg13_lv_nmos[delvto]
  foreach vg $sample_vg
    alter VG dc = $vg
    dc VA 0 1.2 1m
    meas dc ip_all max i(vall)
    meas dc vp_all max_at i(vall)
    meas dc ip_mn1 max i(vmn1)
    meas dc ip_mn2 max i(vmn2)
    meas dc ip_q1 max i(vq1)
    echo "$&sample $&seed $vg $&ip_all $&vp_all $&ip_mn1 $&ip_mn2 $&ip_q1 $&dvt_mn1" >> ndr_samples.txt
  end
  destroy all
  let sample = sample + 1
end
.endc
.end
