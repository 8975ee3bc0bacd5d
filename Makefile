# babyringclock, IHP SG13G2
# the venv holds the python packages that the measurements and plots import

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv typical test unit signoff tables crossings plots clean

all: typical

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# whole oscillator at typical, default trim code
typical: venv
	signoff sim signoff/babyringclock.toml function --corner tt

# the test command: measurement tests, then every configuration whole
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q

signoff: venv
	@set -e; for config in $(SIGNED); do signoff run $$config; done

tables: venv
	$(PYTHON) -m brc.tables --out build/tables --jobs 4

# corner crossings that CI does not run, kept in doc/crossings.rst
crossings: venv
	$(PYTHON) -m brc.sweep --corners ff_hot_low,ss_cold_high,sf,fs,ss_cold_bcs,ff_hot_wcs --codes 0,$(shell $(PYTHON) -c 'from brc.sim import DEFAULT_CODE; print(DEFAULT_CODE)'),15 -j 4 --out build/crossings

# codes nearest 200 MHz at 1.2 V, as the supply bench of the signoff run found them
plots: venv
	$(PYTHON) -m brc.plots --out doc/figures --codes tt=7,ss_cold=11,ss_hot=10,ff_cold=6,ff_hot=8

clean:
	rm -rf build
