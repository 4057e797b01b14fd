# krecalram build and checks

PYTHON ?= python3
CONFIG := signoff/krecalram.toml
COLUMN_CONFIG := signoff/sram_column.toml
CORNER ?= tt_1p20V_27C

.PHONY: setup gds netlists check-netlists macro test pytest signoff sizing bench crossings layout-plot clean

# Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The drawn column, from its script (the GDS is never committed)
gds: setup
	$(PYTHON) layout/sram_column.py

# Its small plot in doc/
layout-plot: gds
	$(PYTHON) tools/plot_layout.py

# Generated netlists and decks
netlists:
	$(PYTHON) tools/gen_krecalram.py
	$(PYTHON) tools/gen_benches.py

check-netlists: netlists
	git diff --exit-code -- spice/krecalram.sp benches/krecalram_supplies.sp benches/macro_rw.sp benches/standby.sp

# The macro writing and reading every row at typical
macro: setup gds netlists
	signoff sim $(CONFIG) macro_rw --corner $(CORNER)

# Measurement code tests, then the sign-off of every bench at every corner
test: setup gds netlists
	$(PYTHON) -m pytest -v tests
	cat signoff/pending
	signoff run $(COLUMN_CONFIG)
	signoff run $(CONFIG)

# Measurement code tests alone
pytest: setup
	$(PYTHON) -m pytest -v tests

# One bench at one corner while working, e.g. make bench BENCH=tdw CORNER=ss_1p08V_m40C
bench: gds netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The sign-off, every bench at every corner
signoff: setup gds netlists
	signoff run $(COLUMN_CONFIG)
	signoff run $(CONFIG)

# Each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
crossings: setup gds netlists
	$(PYTHON) tools/crossings.py -j 2

# gm/ID and delay tables
sizing: setup
	$(PYTHON) tools/sizing.py

clean:
	rm -rf build
