NDR element I-V from the schematic
* A second simulation for tests/test_iv.py to hold acslice iv's figures against, so that a wrong
* scale, a wrong current sign or Vp and Vv swapped can't pass. It simulates the schematic
* cells/acs_ndr_1.cdl, not the extracted netlist, at the typical corner, and measures Ip, Vp and
* Vv with ngspice's own meas. The test places models.spice, holding the kit's typical model
* sections, and a copy of acs_ndr_1.cdl beside this deck.

.include models.spice
.include acs_ndr_1.cdl
.option seed=1
.temp 25

* Operating bias at the typical corner
.param vdd = 1.2
.param vgg = 1.6
XDUT A 0 VGGD VGGL VS VDD 0 acs_ndr_1
VGGD VGGD 0 {vgg}
VGGL VGGL 0 {vgg}
VS VS 0 1.0
VDD VDD 0 {vdd}

* Anode sweep, with a meter whose current flows into the anode
VSWEEP SWEEP 0 0
VMETER SWEEP A 0

.control
dc VSWEEP 0 1.3 0.002
meas dc schematic_ip max i(VMETER)
meas dc schematic_vp max_at i(VMETER)
meas dc schematic_vv min_at i(VMETER) from=$&schematic_vp to=1.3
.endc

.end
