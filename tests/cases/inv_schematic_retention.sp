Schematic inverter retention at slow
* Second simulation for the retention bench: the schematic netlist with the same fanout, one plain
* transient at a 0.1 ns maximum step throughout with qco 0 on every npn13G2, as in the bench, and
* the fall through 0.8 V found by ngspice's meas

.include models.spice
.include acs_mobile_inv_1.cdl
.param vdd = 1.08
.temp 125
.option gmin=1e-12

XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1
XFAN1 Y FAN1 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN2 Y FAN2 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
XFAN3 Y FAN3 VGGD VGGL VS_NEXT VDD 0 acs_mobile_inv_1
CFAN1 FAN1 0 2f
CFAN2 FAN2 0 2f
CFAN3 FAN3 0 2f
VA A 0 0
VS VS 0 PWL(0 0 0.5n 0 1n 1.0)
VS_NEXT VS_NEXT 0 PWL(0 0 3n 0 3.5n 1.0)
VGGD VGGD 0 1.6
VGGL VGGL 0 1.6
VDD VDD 0 {vdd}

.control
set num_threads=1
foreach npn xdut.xq1l xdut.xq1d xfan1.xq1l xfan1.xq1d xfan2.xq1l xfan2.xq1d xfan3.xq1l xfan3.xq1d
  altermod $npn:npn13g2_nx_vbic qco = 0
end
tran 10p 20u 0 0.1n
meas tran found_fall when v(y)=0.8 fall=1
let retention = (found_fall - 1n) * 1e9
echo "schematic_retention_ns = $&retention"
.endc

.end
