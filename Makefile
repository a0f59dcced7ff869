PYTHON ?= python3
# Op-amp DC gain (dB) and unity gain (MHz) at each corner, ota1 then ota2, with the bias cell's
# currents (schematic). The ota1 figures are those of the present ota1 in int1_ac with the bias cell in
# place of the bench's ideal 20 uA.
OPAMPS := --opamps tt 52.6 389 39.0 892 \
          --opamps ss_cold 54.0 209 40.1 589 \
          --opamps ff_hot 49.9 641 37.7 1215
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables loop demo test pytest signoff clean

all: tables loop

tables:
	$(PYTHON) -m dewkay.sizing

loop:
	mkdir -p build
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dewkay.loop $(OPAMPS) > build/loop.txt
	cat build/loop.txt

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
