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
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := build/lib/bolift_typ_1p20V_25C.lib build/lib/bolift_slow_1p08V_125C.lib

.PHONY: all cells schematics layouts lefs extracted lib verilog views block datasheets test unit signoff clean
.SECONDEXPANSION:

all: cells

cells: schematics layouts lefs lib verilog

schematics: $(SCHEMATICS)
layouts: $(LAYOUTS)
lefs: $(LEFS)
extracted: $(EXTRACTED)
lib: $(LIBERTY)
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

# extraction for characterisation
build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice
	signoff extract signoff/bolift.toml $*

# characterisation, every cell and corner in one run
$(LIBERTY) &: $(EXTRACTED) $(LEFS) $(wildcard bolift/characterise/*.py) \
		bolift/characterise/max_capacitance.toml bolift/cells.py signoff/bolift.limits.toml
	$(PYTHON) -m bolift.characterise --lef build/lef build/lib

# specify delays come from the committed typical Liberty
$(VERILOG): bolift/verilog.py bolift/cells.py lib/bolift_typ_1p20V_25C.lib
	$(PYTHON) -m bolift.verilog $@

# refresh the committed views from build/
views: cells
	cp $(LEFS) lef/
	cp $(LIBERTY) lib/
	$(MAKE) verilog
	cp $(VERILOG) verilog/

# routed block: OpenROAD-flow-scripts on the freshly built views, in one run folder
BLOCK_DESCRIPTION := block/spine/spine.toml
BLOCK_SOURCES := block/spine/spine.v block/spine/spine.sdc block/spine/config.mk
BLOCK_RUN := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/spine/base
BLOCK_FINAL := $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds v sdc spef)
BLOCK_TIMING := $(BLOCK_RUN)/timing/typ_1p20V_25C.txt $(BLOCK_RUN)/timing/slow_1p08V_125C.txt

block: $(BLOCK_TIMING)
	$(PYTHON) -m bolift.routed $(BLOCK_RESULTS)/6_final.odb block/spine/spine.v
	$(PYTHON) -m bolift.timing check $(BLOCK_TIMING)

$(BLOCK_SOURCES) &: $(BLOCK_DESCRIPTION) bolift/block.py bolift/cells.py bolift/verilog.py signoff/bolift.limits.toml
	$(PYTHON) -m bolift.block $(BLOCK_DESCRIPTION)

# With SYNTH_NETLIST_FILES every call of the flow starts from the netlist again, so the
# folder is cleared and the flow called once.
$(BLOCK_FINAL) &: $(BLOCK_SOURCES) $(wildcard block/flow/*.tcl) $(LAYOUTS) $(LEFS) $(LIBERTY)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set; it must point at OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	rm -rf $(BLOCK_RUN)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/spine/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) \
		BOLIFT_ROOT=$(CURDIR) finish

$(BLOCK_TIMING) &: $(BLOCK_FINAL) bolift/timing.py
	$(PYTHON) -m bolift.timing run $(BLOCK_DESCRIPTION) --results $(BLOCK_RESULTS) --out $(BLOCK_RUN)/timing

# datasheets read the bench figures of the last signoff run
datasheets:
	$(PYTHON) -m bolift.datasheet

test: cells block unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/bolift.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
