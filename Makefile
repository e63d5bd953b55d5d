# otl12t library and otlibcheck

PYTHON ?= python3
CELLS := inv_1 tap_1 conb_1 xor2_1 gt1_1
CELL_NAMES := $(addprefix otl12t__,$(CELLS))
SIGNOFF_CONFIG := signoff/otl12t.toml

# prints a stage's wall time after its recipe
stage = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells lef extract char liberty verilog models signoff library test pytest figures pending clean

all: library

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

extract: cells
	@$(call stage,signoff extract $(SIGNOFF_CONFIG) $(CELL_NAMES),extract)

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

signoff: cells char verilog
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

test: cells char verilog pytest signoff figures pending

clean:
	rm -rf build
