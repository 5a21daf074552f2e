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
BENCHES     := dcgain resonance noise startup loop kick

.PHONY: run check test signoff pending plots sim clock-sweep model-sweep offset-300 passives layout layout-plot venv clean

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
CORNERS     ?= $(if $(filter command line,$(origin CORNER)),$(CORNER),typ,slow,fast)
CLOCK_STEPS := 7840,8000,8160
JOBS        ?= 8
clock-sweep: venv layout
	@mkdir -p build
	signoff sim signoff/pomrix.toml dcgain --corner $(CORNERS) --at fclk=$(CLOCK_STEPS) -j $(JOBS) \
	  --out build/signoff/clock-sweep 2>&1 | tee build/clock-sweep.log

# gain against G2 and G3 compression at the slow and fast detuning; f0/fclk
# and Q from the model bench at each corner, compression from the ota bench
MODEL_SLOW ?= 0.9570,3.267,-0.534,-0.417,0.175
MODEL_FAST ?= 1.0571,3.186,-0.368,-0.314,0.119
model-sweep: venv
	$(PYTHON) -m pomrix.model sweep slow=$(MODEL_SLOW) fast=$(MODEL_FAST)

# residual offset over 300 mismatch samples at typical, about 3 thread-minutes
# a sample; the offset row prints |mean| + 3 sigma
offset-300: venv layout
	@mkdir -p build
	signoff sim signoff/pomrix.toml offset --corner typ --samples 300 -j $(JOBS) | tee build/offset-300.txt \
	  | grep -E '^(offset typ|row )'

# resonance and gain with the kit's resistors and capacitors against the
# FET corners (ss with R and C low, ff with R and C high) at 0 and 70 C; the
# resonance row of the same corners is signed off in signoff/passives.toml
PASSIVES_OUT ?= build/signoff/passives-sweep
passives: venv layout
	@mkdir -p $(dir $(PASSIVES_OUT))
	signoff sim sim/passives.toml resonance dcgain --at temp=0,70 -j $(JOBS) \
	  --out $(PASSIVES_OUT) 2>&1 | tee $(PASSIVES_OUT).log

# datasheet figures, committed in doc/, drawn from the run folders of the
# last sign-off run (make check) and of make clock-sweep
RUN   ?= build/signoff/pomrix/spec
SWEEP ?= build/signoff/clock-sweep/spec/dcgain
plots: venv
	@test -d $(RUN)/model || { echo "plots: no sign-off run in $(RUN); run make check first" >&2; exit 1; }
	$(PYTHON) -m pomrix.plots resonance doc/resonance.png \
	  typ=$(RUN)/resonance/typ/resonance.dat slow=$(RUN)/resonance/slow/resonance.dat \
	  fast=$(RUN)/resonance/fast/resonance.dat
	$(PYTHON) -m pomrix.plots dcgain doc/dcgain.png $(RUN)/dcgain/typ/dcgain.dat
	$(PYTHON) -m pomrix.plots noise doc/noise.png $(RUN)/noise/slow_temp_70
	$(PYTHON) -m pomrix.plots offset doc/offset.png $(RUN)/offset/typ_sample_*/post.log
	$(PYTHON) -m pomrix.plots detuning doc/detuning.png $(RUN)/model/typ/command.log
	$(PYTHON) -m pomrix.plots bridge doc/bridge.png typ=$(RUN)/model/typ/command.log \
	  slow=$(RUN)/model/slow/command.log fast=$(RUN)/model/fast/command.log
	$(PYTHON) -m pomrix.plots clock doc/clock.png typ=$(RUN)/model/typ/command.log,$(SWEEP) \
	  slow=$(RUN)/model/slow/command.log,$(SWEEP) fast=$(RUN)/model/fast/command.log,$(SWEEP)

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
