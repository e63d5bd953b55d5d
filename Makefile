# otl12t library and otlibcheck

PYTHON ?= python3
REGISTRY ?= library/cells.toml
CELL_NAMES := $(shell $(PYTHON) -m library.registry --file $(REGISTRY) names)
ifneq ($(.SHELLSTATUS),0)
$(error no cells read from $(REGISTRY))
endif
ifeq ($(strip $(CELL_NAMES)),)
$(error no cells read from $(REGISTRY))
endif
TAP_CELL := $(shell $(PYTHON) -m library.registry --file $(REGISTRY) --class "CORE WELLTAP" names)
FILL_CELLS := $(shell $(PYTHON) -m library.registry --file $(REGISTRY) --class "CORE SPACER" names)
ifneq ($(words $(TAP_CELL)),1)
$(error the registry must hold one tap cell)
endif
ifeq ($(strip $(FILL_CELLS)),)
$(error the registry holds no fill cell)
endif
SIGNOFF_CONFIG := signoff/otl12t.toml

# routed block: the kit's technology LEF and layer map, our template's tap pitch
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LAYER_MAP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
TAP_PITCH = $(shell $(PYTHON) -c "import tomllib; print(tomllib.load(open('template/otl12t.toml', 'rb'))['taps']['pitch'])")
BLOCK_ROWS := 6
BLOCK_WIDTH := 59.80

# prints a stage's wall time after its recipe
stage = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells lef extract char liberty verilog models block audit study-abutment study-pins signoff library test pytest figures pending clean

all: audit

# Python package and test extra; klayout comes from PyPI
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

cells: setup
	@$(call stage,set -e; mkdir -p build/gds build/lef; \
	  $(PYTHON) library/lefwriter.py build/lef/unit12t.lef; \
	  for cell in $(CELL_NAMES); do $(PYTHON) library/cells/$$cell.py; done,cells)

lef: cells
	cp build/lef/unit12t.lef $(addprefix build/lef/,$(addsuffix .lef,$(CELL_NAMES))) lef/

# ours of the cells whose wells signoff leaves off their ports, which signoff's configuration
# names and so must exist first, then signoff's extraction of every cell
extract: cells
	@$(call stage,$(PYTHON) -m library.extract_wells && signoff extract $(SIGNOFF_CONFIG) $(CELL_NAMES),extract)

# Liberty of every locked corner into build/lib; each corner's ngspice time is printed
char: extract
	@$(call stage,$(PYTHON) -m library.char,char)

# specify blocks from the typical Liberty into build/verilog
verilog: setup
	@$(call stage,$(PYTHON) -m library.char.specify --lib lib/otl12t__tt_025C_1v80.lib --verilog library/cells --out build/verilog,verilog)

# copy the generated views over the committed ones
liberty: char
	cp build/lib/*.lib lib/

models: verilog
	cp build/verilog/*.v library/cells/

# the audit of the library just built: a table per cell and rule, JSON and a KLayout marker database
audit: cells
	@mkdir -p build/audit
	@$(call stage,$(PYTHON) -m otlibcheck audit library/otl12t.toml --json build/audit/otl12t.json --markers build/audit/otl12t.lyrdb,audit)

# abutment agreement study: about 200 generated junctions, one Magic and one KLayout run on one array
study-abutment: cells
	@$(call stage,$(PYTHON) -m studies.abutment,study-abutment)

# pin-access agreement study: about 200 edited pins in one block, one OpenROAD run
study-pins: cells
	@$(call stage,$(PYTHON) -m studies.pin_access,study-pins)

# place and route block/otl12t_block.v with our cells alone, then stream its GDS
block: char
	@$(call stage,set -e; mkdir -p build/block; \
	  TECH_LEF=$(TECH_LEF) SITE_LEF=build/lef/unit12t.lef \
	  CELL_LEFS="$(addprefix build/lef/,$(addsuffix .lef,$(CELL_NAMES)))" \
	  LIBERTY=build/lib/otl12t__tt_025C_1v80.lib NETLIST=block/otl12t_block.v TOP=otl12t_block OUT=build/block \
	  TAP_CELL=$(TAP_CELL) FILL_CELLS="$(FILL_CELLS)" TAP_PITCH=$(TAP_PITCH) CORE_WIDTH=$(BLOCK_WIDTH) CORE_ROWS=$(BLOCK_ROWS) \
	  openroad -exit -no_init block/flow.tcl > build/block/openroad.log 2>&1 || { tail -20 build/block/openroad.log; exit 1; }; \
	  grep '^block:' build/block/openroad.log; \
	  $(PYTHON) block/stream.py --def build/block/6_final.def --top otl12t_block --map $(LAYER_MAP) \
	    --lef $(TECH_LEF) --lef build/lef/unit12t.lef $(addprefix --lef build/lef/,$(addsuffix .lef,$(CELL_NAMES))) \
	    $(addprefix --gds build/gds/,$(addsuffix .gds,$(CELL_NAMES))) --out build/block/otl12t_block.gds,block)

signoff: cells char verilog block
	@$(call stage,signoff run $(SIGNOFF_CONFIG),signoff)

library: lef liberty models signoff

pytest: extract
	@$(call stage,$(PYTHON) -m pytest -q tests,pytest)

# every spec row at every corner, from the last signoff run
figures:
	@echo "spec figures (build/signoff/otl12t/spec/values.csv):"
	@awk -F, 'NR > 1 { printf "  %-22s %-14s %10s %s\n", $$1, $$2, $$3, $$4 }' build/signoff/otl12t/spec/values.csv

pending:
	@echo "signoff/pending (open items):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

test: cells audit study-abutment study-pins char verilog block pytest signoff figures pending

clean:
	rm -rf build
