PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
# Op-amp DC gain (dB) and unity gain (MHz) at each corner, ota1 then ota2, from int1_ac (extracted int1,
# loop broken at ota1's input) and int2_ac (schematic) with the bias cell's currents
OPAMPS := --opamps tt 77.4 550 39.0 892 \
          --opamps ss_cold 81.6 334 40.1 589 \
          --opamps ff_hot 65.2 790 37.7 1215
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables loop gds layout layout-plot demo tone tone-compare crossings int1-crossings model-dc-sweep datasheet-plots ci-time test pytest signoff clean

all: tables loop layout

tables:
	$(PYTHON) -m dewkay.sizing

loop:
	mkdir -p build
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dewkay.loop $(OPAMPS) > build/loop.txt
	cat build/loop.txt

# the drawn first integrator and its extracted netlist with each device's fingers merged
gds:
	mkdir -p build/gds
	$(PYTHON) -m layout.int1 build/gds/int1.gds

layout: gds
	mkdir -p build/netlist
	signoff extract signoff/int1.toml int1 -D view=
	$(PYTHON) -m layout.merge build/extracted/int1.spice build/netlist/int1.spice

# outside CI: the picture of the drawn first integrator kept in doc/plots
layout-plot: gds
	$(PYTHON) -m layout.plot build/gds/int1.gds doc/plots/int1_layout.png "int1, drawn (layout/int1.py)"

# modulator at typical on a DC input and a short tone, with a plot
demo:
	$(PYTHON) -m dewkay.demo

# outside CI: 4096 decisions on a -6 dBFS tone at tt and ss_cold, two hours or more of one thread each
tone:
	mkdir -p build
	$(PYTHON) -m dewkay.tone --corners tt ss_cold | tee build/tone.txt

# outside CI: the model on the schematic's block figures against the records of make tone
tone-compare:
	signoff sim signoff/dewkay.toml model --corner tt --schematic --samples 0 --out build/signoff/tone_model_tt
	signoff sim signoff/dewkay.toml model --corner ss_cold --schematic --samples 0 --out build/signoff/tone_model_ss_cold
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dewkay.tone_compare --tone build/tone.txt \
		--log tt build/signoff/tone_model_tt/spec/model/tt/command.log \
		--log ss_cold build/signoff/tone_model_ss_cold/spec/model/ss_cold/command.log | tee build/tone_compare.txt

# outside CI: the crossings of the supply, temperature and passive corners, the 100 ohm VCM source and overload
crossings:
	mkdir -p build
	signoff run crossings/dewkay_crossings.toml | tee build/crossings.txt

# outside CI: ota1 with its integrator load at the twelve crossings of process, supply and temperature ends
int1-crossings: layout
	signoff run crossings/int1_crossings.toml -j $(SIGNOFF_JOBS) | tee build/int1_crossings.txt

# outside CI: the model's DC transfer at typical over a fine sweep, for the datasheet
model-dc-sweep:
	mkdir -p build
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dewkay.model sweep | tee build/model_dc_sweep.txt

# outside CI: the datasheet's plots from the last signoff run of signoff/dewkay.toml and an int1_ac run
datasheet-plots:
	signoff sim signoff/dewkay.toml int1_ac --out build/signoff/plots_int1_ac
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dewkay.plots --run "$(RUN)"

# minutes of one thread for each testbench of signoff runs, and their wall time, from the run folders
ci-time:
	$(PYTHON) -m dewkay.ci_time $(or $(RUN),build/signoff/dewkay build/signoff/int1)

pytest:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# Eleven modulator records on eight cores leave most cores idle in their second wave, so signoff
# runs more jobs than cores and the short testbenches fill the gaps.
SIGNOFF_JOBS ?= 12

signoff:
	cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

test: all pytest signoff

clean:
	rm -rf build
