# bolift: build the library views, then test and sign off

PYTHON ?= python3
KLAYOUT ?= klayout
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c "from bolift.cells import built_cells; print(' '.join(built_cells()))")

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/bo_dh_site.lef
VERILOG := build/verilog/bolift.v

.PHONY: all cells schematics layouts lefs verilog views test unit signoff clean
.SECONDEXPANSION:

all: cells

cells: schematics layouts lefs verilog

schematics: $(SCHEMATICS)
layouts: $(LAYOUTS)
lefs: $(LEFS)
verilog: $(VERILOG)

# schematic to SPICE
build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym bolift/schematic.py
	$(PYTHON) -m bolift.schematic $* $@

# layout generator to GDS
build/gds/%.gds: bolift/template.py $(wildcard bolift/layout/*.py)
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd cell=$* -rd out=$@ -r bolift/layout/build.py

# abstract and model
build/lef/%.lef: build/gds/%.gds bolift/lef.py bolift/template.py
	$(PYTHON) -m bolift.lef $< $@

build/lef/bo_dh_site.lef: bolift/lef.py bolift/template.py
	$(PYTHON) -m bolift.lef --site $@

$(VERILOG): bolift/verilog.py bolift/cells.py
	$(PYTHON) -m bolift.verilog $@

# refresh the committed views from build/
views: cells
	cp $(LEFS) lef/
	cp $(VERILOG) verilog/

test: cells unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/bolift.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
