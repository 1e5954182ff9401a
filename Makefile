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

# signoff sim exits 1 when a row is missed; the plots are still drawn from the run.
lane: setup
	signoff sim signoff/madir.toml lane --corner $(CORNER); status=$$?; \
	$(PYTHON) -m madir.plots build/signoff/madir.sim.lane/spec/lane/$(CORNER) doc/plots && exit $$status

# The lane at one end of temperature and supply with the phase and codes found at the other, at
# slow and fast process, four runs side by side (about 25 minutes on 8 cores); outside CI.
phase: setup
	$(PYTHON) -m madir.phase

test: setup
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/madir.toml

plots: setup
	$(PYTHON) -m madir.plots build/signoff/madir.sim.lane/spec/lane/$(CORNER) doc/plots

bist:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

layout:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
