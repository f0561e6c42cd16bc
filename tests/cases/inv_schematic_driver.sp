Driver element of the inverter, alone, at typ
* Second simulation for the driver peak of acslice loadline: the schematic acs_ndr_1 element on
* the driver's bias, with no load element beside it, so that no split of the gate's currents is
* shared with the command, measured with ngspice's own meas

.include models.spice
.include acs_ndr_1.cdl
.param vdd = 1.2
.temp 25
.option gmin=1e-12

XDRIVER A 0 VGGD VGGL VS VDD 0 acs_ndr_1
VA A 0 0
VGGD VGGD 0 1.6
VGGL VGGL 0 1.6
VS VS 0 0
VDD VDD 0 {vdd}

.control
set num_threads=1
dc VA -0.1 1.0 0.005
let driver = -i(VA)
meas dc schematic_peak max driver from=0 to=0.5
meas dc schematic_peak_at max_at driver from=0 to=0.5
.endc

.end
