PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
# op-amp gain and unity gain from int1_ac and int2_ac at tt (schematic)
OPAMPS := --gain 427 116 --ugb 365 304
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables loop demo tone crossings test pytest signoff clean

all: tables loop

tables:
	$(PYTHON) -m dewkay.sizing

loop:
	mkdir -p build
	$(PYTHON) -m dewkay.loop $(OPAMPS) | tee build/loop.txt

# modulator at typical on a DC input and a short tone, with a plot
demo:
	$(PYTHON) -m dewkay.demo

# outside CI: 4096 decisions on a -6 dBFS tone at tt and ss_cold, about an hour of one thread each
tone:
	mkdir -p build
	$(PYTHON) -m dewkay.tone --corners tt ss_cold | tee build/tone.txt

# outside CI: the crossings of the supply, temperature and passive corners, the 100 ohm VCM source and overload
crossings:
	mkdir -p build
	signoff run crossings/dewkay_crossings.toml | tee build/crossings.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all pytest signoff

clean:
	rm -rf build
