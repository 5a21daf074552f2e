#------------------------------------------------------------------------------
# Makefile  Pomrix simulation, tests and sign-off
#------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON_BASE ?= /usr/bin/python3
PYTHON_EXE  ?= /opt/eda/bin/python
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES     := dcgain resonance noise startup loop

.PHONY: run check test signoff pending plots sim clock-sweep model-sweep offset-300 layout layout-plot venv clean

# main job: the amplifier at the typical corner, every bench in one run; a
# missed row makes the status non-zero
empty :=
space := $(empty) $(empty)
RUN_TABLE := build/signoff/pomrix.sim.$(subst $(space),+,$(BENCHES))/spec/table.md
run: venv layout
	@status=0; signoff sim signoff/pomrix.toml $(BENCHES) --corner typ || status=1; \
	echo; echo "Results at typ (resonator extracted; noise at its row's 70 C):"; \
	cat $(RUN_TABLE) || status=1; \
	exit $$status

check: test layout signoff pending

# one bench at one corner while designing, with the venv on the PATH
BENCH  ?= resonance
CORNER ?= typ
AT     ?=
sim: venv layout
	signoff sim signoff/pomrix.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# clocked gain against the clock at every corner, to find where the clocked
# gain peaks against the static resonance; compare with the model's
# gain_7840hz_db to gain_8160hz_db from make sim BENCH=model
CORNERS     ?= $(if $(filter command line,$(origin CORNER)),$(CORNER),typ slow fast)
CLOCK_STEPS := 7840,8000,8160
clock-sweep: venv layout
	@mkdir -p build
	@(status=0; for corner in $(CORNERS); do \
	  signoff sim signoff/pomrix.toml dcgain --corner $$corner --at fclk=$(CLOCK_STEPS) -j 2 || status=1; \
	done; exit $$status) 2>&1 | tee build/clock-sweep.log

# gain against G2 and G3 compression at the slow and fast detuning; f0/fclk
# and Q from the model bench at each corner, compression from the ota bench
MODEL_SLOW ?= 0.9570,3.267,-0.534,-0.417,0.175
MODEL_FAST ?= 1.0571,3.186,-0.368,-0.314,0.119
model-sweep: venv
	$(PYTHON) -m pomrix.model sweep slow=$(MODEL_SLOW) fast=$(MODEL_FAST)

# residual offset over 300 mismatch samples at typical, about 3 thread-minutes
# a sample; the offset row prints |mean| + 3 sigma
JOBS ?= 8
offset-300: venv layout
	@mkdir -p build
	signoff sim signoff/pomrix.toml offset --corner typ --samples 300 -j $(JOBS) | tee build/offset-300.txt \
	  | grep -E '^(offset typ|row )'

# datasheet figures, committed in doc/
SIM_RUNS := build/signoff/pomrix.sim
plots: venv layout
	@mkdir -p build/plots
	@for corner in typ slow fast; do \
	  signoff sim signoff/pomrix.toml resonance --corner $$corner >/dev/null; \
	  cp $(SIM_RUNS).resonance/spec/resonance/$$corner/resonance.dat build/plots/resonance_$$corner.dat || exit 1; \
	done
	-signoff sim signoff/pomrix.toml dcgain --corner typ >/dev/null
	$(PYTHON) -m pomrix.plots resonance doc/resonance.png \
	  typ=build/plots/resonance_typ.dat slow=build/plots/resonance_slow.dat fast=build/plots/resonance_fast.dat
	$(PYTHON) -m pomrix.plots dcgain doc/dcgain.png $(SIM_RUNS).dcgain/spec/dcgain/typ/dcgain.dat

# drawn resonator core, always redrawn from the schematic; klayout.db comes
# with the EDA tools' Python
layout:
	@mkdir -p build/gds && rm -f build/gds/resonator.gds
	$(PYTHON_EXE) layout/resonator.py build/gds/resonator.gds

# picture of the drawn core, committed in doc/
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/resonator.gds -rd png=doc/resonator_layout.png

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

clean:
	rm -rf build
