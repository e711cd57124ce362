PYTHON ?= python3
CELLS := guard_ring pair mirror ota
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard veelay/*.py veelay/primitives/*.py veelay/blocks/*.py)

.PHONY: all gds test pytest signoff clean

all: gds

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m veelay.build --out build/gds $*

pytest:
	$(PYTHON) -m pytest -q

signoff: gds
	signoff run signoff/postfilter.toml

test: gds pytest signoff

clean:
	rm -rf build spec
