# Build, test and sign off the RombicCells primitives and the OTA.

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all lut sizing cmfb-study wiring-budget layouts netlists extract benches check-centroid check-wiring \
	check-supply-drop signoff test clean

all: layouts

$(VENV)/ready: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/Id tables of the four 1.8 V flavours at every corner of the specification
lut: build/lut/index.json
	$(PYTHON) -m rombic.sizing.lut

build/lut/index.json: $(VENV)/ready rombic/sizing/sweeps.py signoff/ota.limits.toml
	$(PYTHON) -m rombic.sizing.sweeps

# the OTA's cells from the tables; writes blocks/ota/sizing.toml and doc/ota_sizing.md
sizing: lut
	$(PYTHON) -m rombic.sizing.ota

# both CMFB sensors at every corner and under mismatch, through signoff sim; several minutes, outside CI
JOBS ?= 2
cmfb-study: $(VENV)/ready
	$(PYTHON) -m rombic.studies.cmfb_study -j $(JOBS)

# the ac bench at fs_hot, ff_hot and fs_room with the sizing's wiring budget on the OTA schematic
wiring-budget: layouts
	$(PYTHON) -m rombic.studies.wiring -j $(JOBS)

# every primitive's Tcl, GDS and netlist, then the OTA's cells and tiles and the OTA netlist
layouts netlists: $(VENV)/ready
	$(PYTHON) -m rombic.build
	$(PYTHON) -m rombic.blocks.ota

# Magic's R-C extraction of the whole OTA, and the coarser one that signoff simulates: each supply shorted
# into one node, every signal net as Magic drew it (rombic/coarse.py)
extract: $(VENV)/ready
	signoff extract signoff/ota.toml ota -D coarse=
	$(PYTHON) -m rombic.coarse build/extracted/ota.spice build/extracted/ota_coarse.spice

benches: $(VENV)/ready
	$(PYTHON) -m benches.pair
	$(PYTHON) -m benches.mirror
	$(PYTHON) -m benches.cascode
	$(PYTHON) -m benches.capacitor
	$(PYTHON) -m benches.switch

# reads the GDS that 'make layouts' wrote
check-centroid: $(VENV)/ready
	$(PYTHON) -m rombic.checks.centroid

# the booster tile's inner nets from its R-C extraction, against the sizing's wiring budget
check-wiring: $(VENV)/ready
	signoff extract signoff/ota.toml ota_booster
	$(PYTHON) -m rombic.checks.wiring ota_booster

# the drop of each cell's supply pieces on Magic's full R-C netlist, at the supply bench's operating point at
# tt_room; reads build/extracted/ota.spice and build/netlist/ota.spice (make layouts, make extract), about 70 s
check-supply-drop: $(VENV)/ready
	$(PYTHON) -m rombic.checks.supply_drop

signoff: layouts extract
	signoff run signoff/primitives.toml
	signoff run signoff/ota.toml

test: $(VENV)/ready build/lut/index.json
	$(PYTHON) -m pytest

clean:
	rm -rf build spec
