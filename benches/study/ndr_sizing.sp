NDR element sizing study
* Run ndr_sizing: four element sizes swept side by side, at 0.85 VDD and at a fixed 1.02 V
* run_sizing.sh writes corner.sp (models, .temp and vdd) into the run folder for each corner.

.include corner.sp

* Element with MN1 length and MN2 width as parameters
.subckt ndr a k g ln1=1.4u wn2=0.3u
XMN1 g g b 0 sg13_lv_nmos w=0.3u l={ln1} ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w={wn2} l=0.13u ng=1 m=1
XQ1 a b k 0 npn13G2 Nx=1
.ends

* Anode sweep and bias, with an anode and a bias ammeter for each size
VA A 0 0
VG G 0 {0.85 * vdd}
Vfirst_look A Afirst_look 0
Vbias_first_look G Gfirst_look 0
Xfirst_look Afirst_look 0 Gfirst_look ndr ln1=1.0u wn2=1.0u
Vlong_mn1 A Along_mn1 0
Vbias_long_mn1 G Glong_mn1 0
Xlong_mn1 Along_mn1 0 Glong_mn1 ndr ln1=1.4u wn2=1.0u
Vmn2_half A Amn2_half 0
Vbias_mn2_half G Gmn2_half 0
Xmn2_half Amn2_half 0 Gmn2_half ndr ln1=1.4u wn2=0.5u
Vchosen A Achosen 0
Vbias_chosen G Gchosen 0
Xchosen Achosen 0 Gchosen ndr ln1=1.4u wn2=0.3u

.control
set num_threads=1

* Sweep at 0.85 VDD (fixed_bias 0), then at a fixed 1.02 V
foreach fixed_bias 0 1.02
  if $fixed_bias gt 0
    alter VG dc = $fixed_bias
  end
  dc VA 0 1.3 2m
  let vg = v(G)[0]
  foreach size first_look long_mn1 mn2_half chosen
    let anode = i(V$size)
    let bias_line = i(Vbias_$size)
    meas dc ip max anode
    meas dc vp max_at anode
    meas dc vv min_at anode from=$&vp to=1.3
    meas dc bias_high find bias_line at=1.0
    echo "sizing $fixed_bias $size $&vg $&ip $&vp $&vv $&bias_high"
  end
end
.endc

.end
