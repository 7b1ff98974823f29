PYTHON ?= python3
WORKERS ?= $(shell nproc)
VENV := build/venv
BIN := $(VENV)/bin
CELLS := dda
DESIGNS := dda

.PHONY: all install netlists layouts tables size cases check centroid rules test unit signoff datasheets clean

all: install tables
	$(BIN)/ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers $(WORKERS) --out designs/dda.json
	$(MAKE) netlists layouts
	signoff sim signoff/dda.toml ac --corner tt

$(BIN)/ddasizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

install: $(BIN)/ddasizer

netlists: install
	$(foreach cell,$(CELLS),$(BIN)/ddasizer netlist $(cell) &&) true

layouts: install
	$(foreach cell,$(CELLS),$(BIN)/ddasizer layout $(cell) &&) true

unit: install tables
	$(BIN)/python -m pytest -q

tables: install
	$(BIN)/ddasizer tables --workers $(WORKERS)

# the committed record must be what the sizer writes from the specification
size: install tables
	$(BIN)/ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers $(WORKERS) --out build/size/dda.json
	cmp build/size/dda.json designs/dda.json

# a second point of our own: a 1 pF load and 30 MHz, which the sizer must meet and reproduce
cases: install tables
	$(BIN)/ddasizer size dda --spec tests/cases/dda_1pf.limits.toml --load 1p --workers $(WORKERS) --out build/cases/dda_1pf.json --runs build/cases/runs/dda_1pf
	cmp build/cases/dda_1pf.json tests/cases/dda_1pf.json

check: install tables
	$(foreach cell,$(CELLS),$(BIN)/ddasizer check $(cell) --listed tests/cases/check_misses.toml &&) true

centroid: layouts
	$(foreach cell,$(CELLS),$(BIN)/ddasizer centroid $(cell) &&) true

# the rules that signoff leaves out, on every layout: LU.b and the wide-line spaces by our own scripts, the kit's antenna deck
rules: layouts
	$(foreach cell,$(CELLS),$(BIN)/python -m ddasizer.drc.lu_b build/gds/$(cell).gds && $(BIN)/python -m ddasizer.drc.wide_space build/gds/$(cell).gds && $(BIN)/python -m ddasizer.drc.antenna build/gds/$(cell).gds &&) true

# signoff compares the rebuilt netlists under build/cells with the committed ones
signoff: install layouts
	$(foreach cell,$(CELLS),$(BIN)/ddasizer netlist $(cell) --out build/cells/$(cell).spice &&) true
	status=0; \
	for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the committed datasheets must show the figures of CI's own run
datasheets: signoff
	$(foreach design,$(DESIGNS),$(BIN)/ddasizer datasheet $(design) --check &&) true

test: unit check size cases centroid rules signoff datasheets

clean:
	rm -rf build
