# abelo: size, generate, lay out and sign off the LO core

PYTHON ?= python3.11
FREQ ?= 500e6
VENV := .venv
HDL := .venv-hdl21
SIZES := build/sizes/lo_core.json
TABLES := build/tables/.done
WIRING := runs/ring_vco.wiring.json
SELECTOR_WIRING := runs/phase_sel.wiring.json
CELLS := cml_stage trim_bank ring_vco lo_bias phase_sel
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/bias_bench.spice
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv tables sizes wiring accuracy selaccuracy selsteps netlists layouts signoff convergence loopcheck biaslengths mc500 test clean

all: signoff

# VENVS
venv: $(VENV)/.done $(HDL)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# hdl21 pins other versions than the sizing tool, so it has a venv of its own
$(HDL)/.done:
	$(PYTHON) -m venv $(HDL)
	$(HDL)/bin/pip install --quiet hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# TABLES AND SIZES
tables: $(TABLES)

$(TABLES): $(VENV)/.done abelo/gmid.py abelo/ngspice.py
	$(VENV)/bin/abelo tables --out $(@D)
	touch $@

sizes: $(SIZES)

$(SIZES): $(VENV)/.done $(TABLES) $(wildcard abelo/*.py) $(WIRING) $(SELECTOR_WIRING) signoff/lo_core.limits.toml
	$(VENV)/bin/abelo size --freq $(FREQ) --out $@

# the extracted wiring that the ring and selector models read, taken from the last signoff run: make wiring RUN="..."
wiring:
	$(VENV)/bin/abelo wiring record --run "$(RUN)" --out $(WIRING)
	$(VENV)/bin/abelo wiring record --cell phase_sel --run "$(RUN)" --out $(SELECTOR_WIRING)

# the stage model against ngspice on a three-stage chain, three targets at tt, ss and ff
accuracy: $(VENV)/.done $(HDL)/.done $(TABLES)
	$(VENV)/bin/python -m abelo.accuracy build/tables build/accuracy

# the selector model against ngspice on phase_sel driven by sixteen ideal ring phases, every code at
# tt, ss and ff and at tt without the neutralisers, one ngspice run a case
selaccuracy: $(VENV)/.done $(TABLES) $(SIZES) build/netlist/phase_sel.spice
	$(VENV)/bin/python -m abelo.sel_accuracy build/tables $(SIZES) build/netlist/phase_sel.spice build/selaccuracy

# the same runs at half the largest step, which must repeat the figures and pulls of selaccuracy
selsteps: $(VENV)/.done $(TABLES) $(SIZES) build/netlist/phase_sel.spice
	$(VENV)/bin/python -m abelo.sel_accuracy build/tables $(SIZES) build/netlist/phase_sel.spice build/selsteps --steps 2000 --against build/selaccuracy

# NETLISTS, LAYOUTS

netlists: $(NETLISTS)

build/netlist/%.spice: generators/%.py generators/devices.py $(SIZES) $(HDL)/.done
	$(HDL)/bin/python -m generators.$* $(SIZES) $@

build/netlist/ring_vco.spice: generators/cml_stage.py generators/trim_bank.py

layouts: $(LAYOUTS)

$(LAYOUTS) &: $(SIZES) $(wildcard layout/*.py)
	$(VENV)/bin/python -m layout $(SIZES)

# SIGN-OFF AND TESTS
signoff: $(NETLISTS) $(LAYOUTS)
	signoff run signoff/lo_core.toml
	$(VENV)/bin/abelo wiring check
	$(VENV)/bin/abelo wiring check --cell phase_sel

# RING BENCH LENGTHS
# The ring deck at its slowest and fastest points against runs at half its largest step and runs
# with twice its settling and window (doc/timing.rst).
# SCHEMATIC=--schematic runs it on the schematics, which carry no wiring, so the ring runs near
# 3 GHz at ff_lo and the finer run moves fmax by about 2 percent. signoff sim fails on a missed spec
# row, which does not bear on the lengths, so its verdict is ignored. A run folder that it did not
# write fails the check.
SCHEMATIC ?=

convergence: $(VENV)/.done $(NETLISTS) $(if $(SCHEMATIC),,$(LAYOUTS))
	-signoff sim signoff/lo_core.toml ring $(SCHEMATIC) --corner ss_hi --at temp=125 --at vdd=1.62 --out build/convergence/ss_hi
	-signoff sim signoff/lo_core.toml ring $(SCHEMATIC) --corner ff_lo --at temp=-40 --at vdd=1.98 --out build/convergence/ff_lo
	$(VENV)/bin/python -m abelo.convergence build/convergence/ss_hi/spec/ring/* build/convergence/ff_lo/spec/ring/*

# BIAS BENCH CHECKS
# The loop of lo_bias opened fully at tt on the schematic, held against the voltage injection of the
# bias bench. Then the start-up at every point of the bias rows against runs at twice the length and
# at half the largest step, in the run folders of a signoff sim of the bench, whose verdict is ignored.
BIAS_JOBS ?= $(shell nproc)

loopcheck: $(VENV)/.done build/netlist/lo_bias.spice build/netlist/bias_bench.spice
	$(VENV)/bin/python -m abelo.bias_bench loopcheck build/netlist/lo_bias.spice --out build/loopcheck

biaslengths: $(VENV)/.done build/netlist/lo_bias.spice build/netlist/bias_bench.spice
	-signoff sim signoff/lo_core.toml bias --schematic -j $(BIAS_JOBS) --out build/biaslengths/sim
	$(VENV)/bin/python -m abelo.bias_bench lengths build/biaslengths/sim/spec/bias/* --jobs $(BIAS_JOBS) --out build/biaslengths/runs

# MONTE CARLO
# The ring_mc bench for SAMPLES samples on the extracted ring, against its first 40, which are the
# samples of the step_sigma row. signoff sim fails when the row is missed, which must not stop the
# statistics, so its verdict is ignored. It empties its folder first, so abelo.mc fails on a run
# that wrote nothing.
SAMPLES ?= 500

mc500: $(VENV)/.done $(NETLISTS) $(LAYOUTS)
	-signoff sim signoff/lo_core.toml ring_mc --samples $(SAMPLES) --out build/mc500
	$(VENV)/bin/python -m abelo.mc build/mc500

test: $(VENV)/.done $(HDL)/.done
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
