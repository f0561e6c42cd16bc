MOBILE inverter wire load
* Run inv_wire_load: Y at the end of the VS high phase against load capacitance

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ

* MOS-BJT-NDR element
.subckt ndr a k g
XMN1 g g b 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMN2 b a k 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XQ1 a b k 0 npn13G2 Nx=1
.ends

* Clock and bias
VS VS 0 PULSE(0 0.9 0.1n 0.3n 0.3n 1.5n 10n)
VGGL VGGL 0 1.2
VGGD VGGD 0 1.0
VIN IN 0 0

* Inverter
Xload VS Y VGGL ndr
Xdriver Y 0 VGGD ndr
XMIN Y IN 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* Wire load with current sense
VCL Y YC 0
CL YC 0 2f

.control
set num_threads=1

* With the kit's qco of 1e-18 the npn13G2 transient drifts by an amount that
* grows as qco over the time step, so Y depends on the step limit. Each case
* runs with the kit model at two step limits and again with qco set to 0.
let pass = 1
while pass <= 2
  if pass = 2
    altermod xload.xq1:npn13g2_nx_vbic qco = 0
    altermod xdriver.xq1:npn13g2_nx_vbic qco = 0
    set model = qco0
  else
    set model = kit
  end

  foreach tmax 1p 0.1p
    * Sweep load with input 0
    alter VIN dc = 0
    foreach load 2 5 10 20 40 80 160 320 400
      let capacitance = $load * 1e-15
      alter CL = $&capacitance
      tran 1p 2.4n 0 $tmax
      meas tran y_end find v(y) at=1.9n
      meas tran i_wire max i(vcl)
      echo "$model $tmax 0 $load $&y_end $&i_wire" >> inv_results.txt
    end

    * Repeat with input 1
    foreach vin 1.2 0.9
      alter VIN dc = $vin
      foreach load 2 20
        let capacitance = $load * 1e-15
        alter CL = $&capacitance
        tran 1p 2.4n 0 $tmax
        meas tran y_end find v(y) at=1.9n
        meas tran i_wire max i(vcl)
        echo "$model $tmax $vin $load $&y_end $&i_wire" >> inv_results.txt
      end
    end
  end
  let pass = pass + 1
end
.endc
.end
