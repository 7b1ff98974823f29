PYTHON ?= python3
WORKERS ?= $(shell nproc)
VENV := build/venv
BIN := $(VENV)/bin
CELLS := dda
DESIGNS := dda
SOURCES := $(shell find src -name '*.py')
TABLES := build/gmid/swept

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

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: designs/%.json $(BIN)/ddasizer $(SOURCES)
	$(BIN)/ddasizer layout $*

unit: install tables
	$(BIN)/python -m pytest -q

tables: $(TABLES)

$(TABLES): $(BIN)/ddasizer src/ddasizer/tables.py src/ddasizer/sim.py signoff/dda.limits.toml
	$(BIN)/ddasizer tables --workers $(WORKERS)
	touch $@

# the committed record must be what the sizer writes from the specification
size: install tables
	$(BIN)/ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers $(WORKERS) --out build/size/dda.json
	cmp build/size/dda.json designs/dda.json

# a second point of our own, a 1 pF load and 30 MHz: a listed miss, so the sizer must end it with
# exit code 3 and the rows of tests/cases/dda_1pf.misses, no more and no fewer
cases: install tables
	mkdir -p build/cases
	status=0; \
	$(BIN)/ddasizer size dda --spec tests/cases/dda_1pf.limits.toml --load 1p --workers $(WORKERS) --out build/cases/dda_1pf.json --runs build/cases/runs/dda_1pf 2> build/cases/dda_1pf.err || status=$$?; \
	cat build/cases/dda_1pf.err; \
	test $$status = 3 || { echo "cases: dda_1pf ended with exit code $$status, where its listed miss ends with 3"; exit 1; }; \
	grep "can't meet" build/cases/dda_1pf.err | diff tests/cases/dda_1pf.misses - || { echo "cases: dda_1pf missed other rows than its listed ones"; exit 1; }; \
	echo "cases: dda_1pf ends with its listed misses"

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

# the committed datasheets must show the figures of the last signoff run, which make test has just made
datasheets: install
	$(foreach design,$(DESIGNS),$(BIN)/ddasizer datasheet $(design) --check &&) true

# stages in order, each timed; the first that fails stops the rest
STAGES := install tables unit check size cases layouts centroid rules signoff datasheets

test:
	@times=""; \
	for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || { printf "\nmake test: $$stage failed\n$$times"; exit 1; }; \
	    times="$$times$$stage $$(( $$(date +%s) - start )) s\n"; \
	    echo "make test: $$stage took $$(( $$(date +%s) - start )) s"; \
	done; \
	printf "\nmake test stages:\n$$times"

clean:
	rm -rf build
