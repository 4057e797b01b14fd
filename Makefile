# krecalram build and checks

PYTHON ?= python3
CONFIG := signoff/krecalram.toml
CORNER ?= tt_1p20V_27C

.PHONY: setup netlists check-netlists macro test pytest signoff sizing bench clean

# Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Generated netlists and decks
netlists:
	$(PYTHON) tools/gen_krecalram.py
	$(PYTHON) tools/gen_benches.py

check-netlists: netlists
	git diff --exit-code -- spice/krecalram.sp benches/krecalram_supplies.sp benches/macro_rw.sp benches/standby.sp

# The macro writing and reading every row at typical
macro: setup netlists
	signoff sim $(CONFIG) macro_rw --corner $(CORNER)

# Measurement code tests, then the sign-off of every bench at every corner
test: setup netlists
	$(PYTHON) -m pytest -v tests
	cat signoff/pending
	signoff run $(CONFIG)

# Measurement code tests alone
pytest: setup
	$(PYTHON) -m pytest -v tests

# One bench at one corner while working, e.g. make bench BENCH=tdw CORNER=ss_1p08V_m40C
bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The sign-off, every bench at every corner
signoff: setup netlists
	signoff run $(CONFIG)

# gm/ID and delay tables
sizing: setup
	$(PYTHON) tools/sizing.py

clean:
	rm -rf build
