Driver element of the inverter, alone, at typ
* Second simulation for the driver peak of acslice loadline: the driver's three devices from the
* inverter's committed CDL (written to driver.cdl by the test) on the driver's bias, with no load
* element beside them, so that no split of the gate's currents is shared with the command,
* measured with ngspice's own meas

.include models.spice
.include driver.cdl
.temp 25
.option gmin=1e-12

XDRIVER A VGGD 0 inv_driver
VA A 0 0
VGGD VGGD 0 1.6

.control
set num_threads=1
dc VA -0.1 1.0 0.005
let driver = -i(VA)
meas dc schematic_peak max driver from=0 to=0.5
meas dc schematic_peak_at max_at driver from=0 to=0.5
.endc

.end
