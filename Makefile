PYTHON ?= python3
# op-amp gain and unity gain from int1_ac and int2_ac at tt (schematic)
OPAMPS := --gain 427 116 --ugb 365 304
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables loop demo test pytest signoff clean

all: tables loop

tables:
	$(PYTHON) -m dewkay.sizing

loop:
	mkdir -p build
	$(PYTHON) -m dewkay.loop $(OPAMPS) | tee build/loop.txt

# modulator at typical on a DC input and a short tone, with a plot
demo:
	$(PYTHON) -m dewkay.demo

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all pytest signoff

clean:
	rm -rf build
