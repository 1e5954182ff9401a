CORNER ?= typical
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all setup lane phase check test signoff plots bist layout datasheet clean

all: check

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The lane simulates the summing node's extraction, so its GDS is drawn first. signoff sim exits 1
# when a row is missed; the plots are still drawn from the run.
lane: setup layout
	signoff sim signoff/madir.toml lane --corner $(CORNER); status=$$?; \
	$(PYTHON) -m madir.plots build/signoff/madir.sim.lane/spec/lane/$(CORNER) doc/plots && exit $$status

# The lane at one end of temperature and supply with the phase and codes found at the other, at
# slow and fast process, four runs side by side (about 25 minutes on 8 cores); outside CI.
phase: setup
	$(PYTHON) -m madir.phase

test: setup
	$(PYTHON) -m pytest -q tests

# The summing node's GDS is drawn first, since both configurations simulate its extraction; both
# run even when the first fails. The commit goes beside the runs, for the datasheet.
check: test layout
	mkdir -p build/signoff; git rev-parse --short HEAD > build/signoff/checked_out 2>/dev/null \
	  || rm -f build/signoff/checked_out
	status=0; \
	signoff run signoff/summing_node.toml || status=1; \
	signoff run signoff/madir.toml || status=1; \
	exit $$status

plots: setup
	$(PYTHON) -m madir.plots build/signoff/madir.sim.lane/spec/lane/$(CORNER) doc/plots

# A coarse margin map on the transistor lane at one corner beside the model's, into doc/bist.rst
# (about 35 minutes on 3 cores); outside CI.
bist: setup
	$(PYTHON) -m madir.bist $(CORNER)

# The kit's pcells need KLayout's Python module, which the EDA tools' Python carries.
layout:
	@python="$${PYTHON_EXE:-python3}"; kit="$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout"; \
	"$$python" -c "import klayout.db" 2>/dev/null || \
	  { echo "make $@: no klayout module for PYTHON_EXE ($$python)" >&2; exit 1; }; \
	test -d "$$kit/python/sg13g2_pycell_lib" || \
	  { echo "make $@: no SG13G2 kit with KLayout pcells at $$kit" >&2; exit 1; }; \
	echo "$$python layout/summing_node.py"; \
	PDK_ROOT="$${PDK_ROOT:-/opt/pdk}" KLAYOUT_PATH="$$kit" "$$python" layout/summing_node.py

# doc/datasheet.md and its plots from the last signoff run of each configuration under build/signoff;
# DATASHEET_RUNS can name other folders, such as --sim madir=build/signoff/madir.sim.frontend for a trial.
datasheet: setup
	$(PYTHON) -m madir.datasheet $(DATASHEET_RUNS)

clean:
	rm -rf build
