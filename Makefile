# babyringclock, IHP SG13G2
# the venv holds the python packages that the measurements and plots import

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv pex-venv typical test unit model rules signoff tables sizing slow-bound crossings crossings-table mismatch ripple drift jitter compare plots extract dac-check layout layout-plot clean

all: typical

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# whole oscillator at typical, default trim code, on the extracted core
typical: venv extract model
	signoff sim signoff/babyringclock.toml function --corner tt

# the test command: the core drawn and extracted, measurement tests, then every configuration whole
test: extract model unit rules signoff

# the project's own rule figures on the GDS, judged here because signoff takes no command that reads
# no netlist: LU.b at most 20 um, and no wide-metal space violation
rules: venv build/gds/brc_core.gds
	$(PYTHON) -m layout.rules build/gds/brc_core.gds --cell brc_core | tee build/rules.txt
	@awk '$$1 == "lub_um" { lub = $$3; seen++ } $$1 == "wide_space_violations" { wide = $$3; seen++ } \
	END { if (seen != 2) { print "rules: figures missing"; exit 1 } \
	      if (lub > 20 || wide != 0) { print "rules: LU.b " lub " um, " wide " wide-metal violations"; exit 1 } \
	      print "rules: LU.b " lub " um, no wide-metal violation" }' build/rules.txt

unit: venv
	$(PYTHON) -m pytest -q

signoff: venv extract model
	@set -e; for config in $(SIGNED); do signoff run $$config; done

tables: venv
	$(PYTHON) -m brc.tables --out build/tables --jobs 4

# sizing run: the core cells on post-layout devices with the wiring of the drawn core, at the default
# code and 1.2 V at tt, then codes 0, 12 and 15 over the supply range at every corner
SIZING_WIRING ?= $(PEX)/wiring.txt
JOBS ?= 4

sizing: venv $(SIZING_WIRING)
	$(PYTHON) -m brc.sizing --as-they-are --corner tt --out build/sizing/cells
	$(PYTHON) -m brc.sizing --wiring $(SIZING_WIRING) --corner tt --out build/sizing/typical
	$(PYTHON) -m brc.sizing --wiring $(SIZING_WIRING) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --codes 0,12,15 \
		--supplies 1.08,1.2,1.32 --jobs $(JOBS) --out build/sizing/corners

# the extracted core with the pre-layout parameters on its devices as well, at tt and the default code: the
# slow bound, since the extraction already holds part of what they stand for
slow-bound: venv extract
	$(PYTHON) -m brc.sizing --extracted $(PEX)/brc_core.spice --pre-layout 1 --corner tt --out build/sizing/slow_bound

# runs that CI does not make, on the extracted core: every bench of the configuration at the corner
# crossings of the sweeps file, and mismatch on the benches whose figures rest on matching
SWEEPS := sweeps/babyringclock_sweeps.toml
SIGNOFF_CONFIG := signoff/babyringclock.toml

# read from the two files once, on first use, so that a bench added to the configuration runs too
CROSSING_BENCHES = $(eval CROSSING_BENCHES := $(shell $(PYTHON) -m brc.crossings benches $(SIGNOFF_CONFIG)))$(CROSSING_BENCHES)
CROSSING_CORNERS = $(eval CROSSING_CORNERS := $(shell $(PYTHON) -m brc.crossings corners $(SWEEPS)))$(CROSSING_CORNERS)

# one signoff sim a bench, each in a folder of its own because --out empties it first. The rows were written
# for the corner table and some miss at a crossing, so an exit of 1 goes on to the next bench
define crossing
signoff sim $(SWEEPS) $(1) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/$(1) > build/crossings/$(1).log 2>&1 || echo "$(1) $$?" >> build/crossings/exits.txt

endef

crossings: venv extract model
	$(if $(CROSSING_BENCHES),,$(error no bench read from $(SIGNOFF_CONFIG)))
	rm -rf build/crossings
	mkdir -p build/crossings
	$(foreach bench,$(CROSSING_BENCHES),$(call crossing,$(bench)))
	@if [ -f build/crossings/exits.txt ]; then awk '{ print "crossings: signoff sim " $$1 " exited " $$2 ", see build/crossings/" $$1 ".log" } \
	$$2 > 1 { refused = 1 } END { exit refused }' build/crossings/exits.txt; fi

# the tables of doc/crossings.rst, from the folder of make crossings
crossings-table: venv
	$(PYTHON) -m brc.crossings table --run build/crossings --out doc/generated/crossings.rst

mismatch: venv extract
	signoff sim $(SWEEPS) startup disable_fine --corner tt --samples 10 --out build/mismatch

# the 20 mV, 1 MHz ripple of the model's row on the transistors, at tt and the slow cold corner
ripple: venv extract model
	signoff sim $(SWEEPS) ripple --corner tt,ss_cold --out build/ripple

# temperature drift at every process corner; only tt is a row
drift: venv extract model
	signoff sim $(SWEEPS) drift --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/drift

# the settings of the frequency runs against converged references at tt and ss_cold (5 ps steps, 15 cycles
# from 45 ns), and merged fingers against every finger a device at ss_cold and ff_hot; fails above 0.1% or
# 0.1 points, and writes the tables of the benches note. signoff sim exits 1 where a row misses (droop), which
# does not stop the comparison
COMPARE := build/compare
STEP_CORNERS := tt,ss_cold
MERGE_CORNERS := ss_cold,ff_hot
TRIM_CORNERS := tt,ss_cold,ff_hot

define compare_run
signoff sim $(SWEEPS) $(1) --corner $(2) --samples 0 --out $(COMPARE)/$(1) > $(COMPARE)/$(1).log 2>&1 || test $$? -eq 1 || { tail -5 $(COMPARE)/$(1).log; exit 1; }

endef

compare: venv extract model
	rm -rf $(COMPARE)
	mkdir -p $(COMPARE)
	$(call compare_run,trim,$(TRIM_CORNERS))
	$(foreach bench,supply trim_converged supply_converged,$(call compare_run,$(bench),$(STEP_CORNERS)))
	$(call compare_run,trim_fingers,$(MERGE_CORNERS))
	$(PYTHON) -m brc.compare --run $(COMPARE)/trim --reference $(COMPARE)/trim_converged --reference-bench trim_converged \
		--bench trim --corners $(STEP_CORNERS) --caption "trim bench against 5 ps steps and 15 cycles" --out doc/generated/compare_trim.rst
	$(PYTHON) -m brc.compare --run $(COMPARE)/supply --reference $(COMPARE)/supply_converged --reference-bench supply_converged \
		--bench supply --corners $(STEP_CORNERS) --caption "supply bench against 5 ps steps and 15 cycles" --out doc/generated/compare_supply.rst
	$(PYTHON) -m brc.compare --run $(COMPARE)/trim --reference $(COMPARE)/trim_fingers --reference-bench trim_fingers \
		--bench trim --corners $(MERGE_CORNERS) --caption "trim bench, merged fingers against every finger a device" --out doc/generated/compare_merge.rst

# period jitter estimate from .noise on the extracted core, at three corners
jitter: venv extract
	@set -e; for corner in tt ss_cold ff_hot; do $(PYTHON) -m brc.jitter --corner $$corner --out build/jitter; done

# the datasheet's curves and tables, from the output of the last whole signoff run
plots: venv
	$(PYTHON) -m brc.figures --run build/signoff/babyringclock --out doc/figures --tables doc/generated

# klayout-pex needs python 3.12, so it has a venv of its own
PEX_VENV := .venv-pex
PEX_BASE_PYTHON := /root/.pyenv/versions/3.12.1/bin/python
PEX := build/pex
CORE_CELLS := cells/brc_core.sp cells/brc_enable.sp cells/brc_bias.sp cells/brc_nand.sp cells/brc_ring.sp

$(PEX_VENV)/.done: requirements-pex.txt
	$(PEX_BASE_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements-pex.txt
	touch $@

pex-venv: $(PEX_VENV)/.done

# wiring capacitance of the drawn core, every transistor finger kept as a device of its own, and the
# wiring table of the ring nodes and bias lines
WIRING_NETS := n1 xring.n2 n3 n4 n5 vbp vbn xring.p2 xring.p3 xring.s3 xring.s4

extract: $(PEX)/wiring.txt

$(PEX)/wiring.txt: $(PEX)/brc_core.spice
	$(PYTHON) layout/pex.py wiring $< --cell brc_core $(WIRING_NETS) > $@.tmp
	mv $@.tmp $@
	cat $@

KPEX := PDK=ihp-sg13g2 $(PEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --2.5D --blackbox y --threads 1 --cache-lvs false \
	--gds $(PEX)/brc_core_untapped.gds --cell brc_core --out-dir $(PEX)/kpex

# the taps lose their recognition labels so that they extract as wires, and MIM capacitors stay devices.
# kpex names the devices after the schematic only where both match, so a first pass finds the shorted
# dummies of the layout and the second pass gets a schematic that has them too
$(PEX)/brc_core.spice: build/gds/brc_core.gds $(CORE_CELLS) layout/pex.py $(PEX_VENV)/.done $(VENV)/.done
	rm -rf $(PEX)/kpex
	mkdir -p $(PEX)
	$(PYTHON) layout/pex.py inline cells/brc_core.sp $(PEX)/brc_core_schematic.sp
	$(PEX_VENV)/bin/python layout/pex.py untap $< $(PEX)/brc_core_untapped.gds
	$(KPEX) --schematic $(PEX)/brc_core_schematic.sp -o $(PEX)/brc_core_first.spice \
		> $(PEX)/kpex_first.log 2>&1 || { tail -40 $(PEX)/kpex_first.log; exit 1; }
	$(PYTHON) layout/pex.py dummies $(PEX)/brc_core_first.spice $(PEX)/brc_core_schematic.sp --cell brc_core \
		-o $(PEX)/brc_core_dummies.sp
	$(KPEX) --schematic $(PEX)/brc_core_dummies.sp -o $(PEX)/brc_core_kpex.spice \
		> $(PEX)/kpex.log 2>&1 || { tail -40 $(PEX)/kpex.log; exit 1; }
	$(PYTHON) layout/pex.py finish $(PEX)/brc_core_kpex.spice $(PEX)/brc_core_schematic.sp --cell brc_core -o $@

# dac current of the extracted core against the schematic at tt
dac-check: $(PEX)/brc_core.spice
	$(PYTHON) -m brc.daccheck --extracted $< --out build/daccheck

# the core's GDS, drawn from the kit's PCells
layout: build/gds/brc_core.gds

build/gds/brc_core.gds: $(wildcard layout/*.py) $(wildcard cells/*.sp) $(VENV)/.done
	$(PYTHON) layout/brc_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# the Verilog-A model, which signoff loads in every simulation
MODEL_OSDI := build/model/brc_osc.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/brc_osc.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

clean:
	rm -rf build
