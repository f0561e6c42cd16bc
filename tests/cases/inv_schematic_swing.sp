Schematic inverter swing and VS current at typ
* Second simulation for the mobile_inv and npn_stress benches: the schematic netlist with the same
* fanout, edges and read time, measured with ngspice's own meas, and the load's collector current
* taken from the VS source instead of the device. qco is 0 on every npn13G2, as in the benches, and
* is set again after each reset, which restores the kit's value.

.include models.spice
.include acs_mobile_inv_1.cdl
.param vdd = 1.2
.temp 25
.option gmin=1e-12
.param edge = 0.5n
.param a_level = 0

XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 {a_level}
VS VS 0 PULSE(0 1.0 0.5n {edge} {edge} 3n 10n)
VS_NEXT VS_NEXT 0 PULSE(0 1.0 3n {edge} {edge} 3n 10n)
VGGD VGGD 0 1.6
VGGL VGGL 0 1.6
VDD VDD 0 {vdd}

.control
set num_threads=1
foreach edge 0.5e-9 0.7e-9 1.0e-9
  foreach level 0 1.0
    alterparam edge = $edge
    alterparam a_level = $level
    reset
    foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
      altermod $npn:npn13g2_nx_vbic qco = 0
    end
    let read = 0.5e-9 + $edge + 2e-9
    tran 1p 10n 0 10p
    meas tran found_y find v(y) at=$&read
    let supply = -i(VS)
    meas tran found_i max supply
    echo "schematic $edge $level $&found_y $&found_i"
  end
end
.endc

.end
