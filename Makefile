PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CELLS := dda
DESIGNS := dda

.PHONY: all install netlists layouts tables check centroid test unit signoff clean

all: install netlists layouts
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

unit: install
	$(BIN)/python -m pytest -q

tables: install
	$(BIN)/ddasizer tables

check: install tables
	$(foreach cell,$(CELLS),$(BIN)/ddasizer check $(cell) &&) true

centroid: layouts
	$(foreach cell,$(CELLS),$(BIN)/ddasizer centroid $(cell) &&) true

# signoff compares the rebuilt netlists under build/cells with the committed ones
signoff: install layouts
	$(foreach cell,$(CELLS),$(BIN)/ddasizer netlist $(cell) --out build/cells/$(cell).spice &&) true
	status=0; \
	for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit check centroid signoff

clean:
	rm -rf build
