# ActiveNdrSlices

BUILD ?= build
JOBS ?= 2
NX ?= 1
ACSLICE := $(BUILD)/cmake/acslice
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
ARRAY_ROWS := N N MX MX N/MX MX N N MX/MX N MX MX N
INV_ARRAY_ROWS := inv ndr inv inv:MX ndr/ndr inv:MX inv ndr:MX inv:MX/inv:MX ndr:MX inv inv ndr
XOR2_ARRAY_ROWS := N ndr N MX inv/inv:MX N ndr:MX MX N/MX inv N ndr MX
NMAJ3_ARRAY_ROWS := N ndr N MX inv/inv:MX N ndr:MX MX N/MX inv N ndr MX

SOURCES := $(shell find src tests/unit -name '*.cpp' -o -name '*.hpp') CMakeLists.txt tech/sg13g2.rules
CELLS := acs_ndr_1 acs_ndr_1_array acs_mobile_inv_1 acs_mobile_inv_1_array acs_mobile_xor2_1 acs_mobile_xor2_1_array \
	acs_mobile_nmaj3_1 acs_mobile_nmaj3_1_array
VIEWS := $(foreach cell,$(CELLS),$(addprefix $(BUILD)/cells/$(cell),.cdl .lef .v))

.PHONY: all acslice devices cells views test unit pytest signoff drc lvs sim corners size-limits gate-sizes clean
.DELETE_ON_ERROR:

all: cells

acslice: $(ACSLICE)

$(ACSLICE): $(SOURCES)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Freeze the kit's npn13G2 PCell into a device cell
devices: $(BUILD)/devices/npn13G2_nx$(NX).gds

$(BUILD)/devices/npn13G2_nx%.gds: scripts/npn13g2.py
	mkdir -p $(BUILD)/devices
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/npn13g2.py -rd nx=$* -rd out=$(BUILD)/devices/npn13G2_nx$*

cells: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/acs_ndr_1.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) ndr --nx 1 --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_ndr_1_array.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) array ndr --nx 1 --rows "$(ARRAY_ROWS)" --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_inv_1.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) mobile_inv --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_inv_1_array.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) array mobile_inv --rows "$(INV_ARRAY_ROWS)" --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_xor2_1.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) mobile_xor2 --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_xor2_1_array.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) array mobile_xor2 --rows "$(XOR2_ARRAY_ROWS)" --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_nmaj3_1.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) mobile_nmaj3 --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

$(BUILD)/gds/acs_mobile_nmaj3_1_array.gds: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	mkdir -p $(BUILD)/gds $(BUILD)/cells
	$(ACSLICE) array mobile_nmaj3 --rows "$(NMAJ3_ARRAY_ROWS)" --rules tech/sg13g2.rules --devices $(BUILD)/devices --views $(BUILD)/cells -o $@

# Refresh the committed views from the build
views: cells
	cp $(VIEWS) cells/

test: unit pytest signoff

unit: $(ACSLICE)
	$(BUILD)/cmake/unit_tests

pytest: cells
	python3 -m pytest -q tests

# Compare signoff logic's levels with the inv_logic bench of the same run
signoff: cells
	signoff run signoff/acslice.toml
	python3 scripts/logic_against_bench.py build/signoff/acslice/report.json

drc lvs: cells
	signoff run signoff/acslice.toml --only $@

sim: cells
	signoff run signoff/acslice.toml --only logic,spec
	python3 scripts/logic_against_bench.py build/signoff/acslice/report.json

corners: cells
	signoff run signoff/acslice.toml --only spec

# Draw the element at every size limit and run drc and lvs on each
size-limits: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds
	BUILD=$(BUILD) scripts/size_limits.sh

# Draw the gates at their default input sizes and at the ends of each range, and run drc and lvs on each
gate-sizes: $(ACSLICE) $(BUILD)/devices/npn13G2_nx1.gds $(BUILD)/devices/npn13G2_nx2.gds
	BUILD=$(BUILD) scripts/gate_sizes.sh

clean:
	rm -rf $(BUILD)
