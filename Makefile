# spandiff

PYTHON := .venv/bin/python
ENVIRONMENT := .venv/ready
SIGNOFF ?= signoff
CONFIG := signoff/spandiff.toml
MEASURED_CONFIG := build/measured/spandiff-measured.toml
CELLS := cml_buf_1 cml_bias_1 cml_term_50 cml_to_cmos_1 cmos_to_cml_1
ARRAYS := cml_buf_1_x2 cml_buf_1_x2m cml_to_cmos_1_x2 cml_to_cmos_1_x2m cmos_to_cml_1_x2 cmos_to_cml_1_x2m cml_bias_1_x2 cml_bias_1_x2m cml_term_50_x2 cml_term_50_x2m cml_row cml_converter_row
NETLISTS := $(CELLS:%=cells/%.spice) $(ARRAYS:%=cells/%.spice)
KIT_CELLS := sg13g2_buf_1
JOBS ?= $(shell nproc)

.PHONY: all cells views pictures check-rules unit extract measured char startup signoff test clean

all: cells

# Python environment
# Remove the environment when the install fails, so that the next run builds it afresh. Without HOME, pip would put its cache in /.cache.
$(ENVIRONMENT):
	rm -rf .venv
	python3 -m venv .venv && .venv/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir gdstk numpy pytest || { rm -rf .venv; exit 1; }
	touch $@

# draw every cell from its netlist into build/gds, build/lef and build/cdl, and every array of
# abutted cells into build/gds and build/array
cells: $(ENVIRONMENT)
	$(PYTHON) -m spandiff build $(NETLISTS)

# copy the built LEF and CDL over the committed views
views: cells
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(CELLS:%=build/cdl/%.cdl) cdl/

# pictures of the drawn cells for the documents
pictures: cells
	mkdir -p doc/img
	for cell in $(CELLS) cml_row cml_converter_row; do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/img/$$cell.png -r scripts/picture.py || exit 1; \
	done

# compare the rule table with the values that the kit deck enforces
check-rules: $(ENVIRONMENT)
	$(PYTHON) -m spandiff.rules check

unit: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

# the library's cells, and the kit cells that the converter benches drive and load
extract: cells
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# signoff's spec and logic checks at the locked corners and at those of signoff/measured_corners.toml
measured: extract $(ENVIRONMENT)
	$(PYTHON) -m spandiff.char.measured
	$(SIGNOFF) run $(MEASURED_CONFIG) --only spec,logic

# measure every bench of the characteriser's table at every corner, schematic and extracted, into doc/datasheet.md
char: extract $(ENVIRONMENT)
	$(PYTHON) -m spandiff.char --jobs $(JOBS)

# the start-up current out of the zero-current state of each cell that names one
startup: $(ENVIRONMENT)
	$(PYTHON) -m spandiff.char.startup cells/cml_bias_1.spice

# the spec benches of signoff run simulate the extracted netlists, so it runs on what make extract writes
signoff: extract
	$(SIGNOFF) run $(CONFIG)

# what CI runs; the pending list is printed whatever the verdict
test: $(ENVIRONMENT)
	@status=0; \
	$(MAKE) --no-print-directory cells || status=1; \
	[ $$status -ne 0 ] || $(SIGNOFF) extract $(CONFIG) || status=1; \
	[ $$status -ne 0 ] || $(SIGNOFF) extract $(CONFIG) $(KIT_CELLS) || status=1; \
	[ $$status -ne 0 ] || $(PYTHON) -m spandiff.char --jobs $(JOBS) || status=1; \
	$(MAKE) --no-print-directory startup || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	[ $$status -ne 0 ] || $(SIGNOFF) run $(CONFIG) || status=1; \
	[ $$status -ne 0 ] || $(PYTHON) -m spandiff.char.measured || status=1; \
	[ $$status -ne 0 ] || $(SIGNOFF) run $(MEASURED_CONFIG) --only spec,logic || status=1; \
	[ $$status -ne 0 ] || $(PYTHON) -m spandiff.char.compare --values build/signoff/spandiff/spec/values.csv \
	  --values build/signoff/spandiff-measured/spec/values.csv || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
