PYTHON ?= python3
CELLS := guard_ring pair mirror ota ota2 ota_deglitcher tgate cap_array bias
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard veelay/*.py veelay/primitives/*.py veelay/blocks/*.py) veelay/filter/cap_plan.toml veelay/ota_sizes.toml

.PHONY: all gds filter ota-schematic bias-schematic filter-schematics vcmi-schematic cap-report bias-extract test layout-check pytest signoff clean

all: gds

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m veelay.build --out build/gds $*

# rewrites the committed capacitor plan, which a test holds to what the generator gives
filter:
	$(PYTHON) -m veelay.filter --plan veelay/filter/cap_plan.toml

# rewrites the committed schematics of the OTAs from their sizes file, which a test holds to what the generator gives
ota-schematic:
	$(PYTHON) -m veelay.blocks.ota --schematic cells/ota.spice
	$(PYTHON) -m veelay.blocks.ota --design ota2 --schematic cells/ota2.spice
	$(PYTHON) -m veelay.blocks.ota --design ota_deglitcher --schematic cells/ota_deglitcher.spice

# rewrites the committed schematic of the bias cell from its description, which a test holds to what the generator gives
bias-schematic:
	$(PYTHON) -m veelay.blocks.bias --schematic cells/bias.spice

# rewrites the committed schematics of the biquad and the deglitcher from the model's wiring and the capacitor plan, which a test holds to what the generator gives
filter-schematics:
	$(PYTHON) -m veelay.blocks.switched --schematic

# rewrites the committed schematic of the VCMI buffer from its description, which a test holds to what the generator gives
vcmi-schematic:
	$(PYTHON) -m veelay.blocks.vcmi --schematic cells/vcmi.spice

# the OTA benches take IBIAS from this extraction of the bias cell
bias-extract: build/gds/bias.gds
	signoff extract signoff/postfilter.toml bias
	test -s build/extracted/bias.spice

cap-report: build/gds/cap_array.gds
	signoff extract signoff/postfilter.toml cap_array
	$(PYTHON) -m veelay.cap_report build/gds/cap_array.gds build/extracted/cap_array.spice

layout-check: gds
	$(PYTHON) -m veelay.layout_check $(GDS)

pytest:
	$(PYTHON) -m pytest -q

signoff: gds bias-extract
	signoff run signoff/postfilter.toml

test: gds layout-check cap-report bias-extract pytest signoff

clean:
	rm -rf build spec
