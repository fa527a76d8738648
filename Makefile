SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nemwakelna.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PACKAGES := build/packages.stamp
DRAWN := lna_core trim_bank

.PHONY: all packages sequencer layout snapshots test unit signoff corners crossings large-signal clean
CORNERS := tt ss_cold ss_hot ff_hot
BENCHES := rf wake pd iip3 stability

all: packages sequencer layout
	signoff sim $(MAIN) wake --corner tt --samples 0 | tee build/main.log
	signoff sim $(MAIN) rf --corner tt --samples 0 | tee -a build/main.log
	@echo; echo "| Bench | Figure | tt (lna_core and trim_bank extracted) |"; echo "|---|---|---|"
	@awk '/^(wake|rf) tt: / { bench = $$1; sub(/^[a-z]+ tt: /, ""); count = split($$0, pairs, /, /); \
	    for (i = 1; i <= count; i++) { split(pairs[i], item, "="); printf "| %s | %s | %s |\n", bench, item[1], item[2] } }' build/main.log

# pip keeps its cache under HOME, which may be empty on a fresh machine
packages: $(PACKAGES)

$(PACKAGES):
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location numpy pytest
	$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null \
	    || $(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location klayout
	touch $@

sequencer: build/wake_seq.vvp

build/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -Wall -s wake_seq -o $@ $<

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the committed pictures of the layouts
snapshots: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/snapshot.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

unit: packages sequencer
	$(PYTHON) -m pytest -q tests

signoff: packages sequencer layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# runs "BENCH CORNER" pairs from stdin four at a time: $(call in_parallel,CONFIG,OUTPUT PREFIX)
in_parallel = xargs -P 4 -L 1 sh -c 'signoff sim $(1) $$0 --corner $$1 --samples 0 --out build/signoff/$(2)_$$0_$$1 \
    > build/signoff/$(2)_$$0_$$1.log 2>&1; grep "^$$0 $$1:" build/signoff/$(2)_$$0_$$1.log \
    || { echo "$$0 $$1: no figures, see build/signoff/$(2)_$$0_$$1.log"; exit 255; }'

# every bench at every corner, beyond the corners that the rows judge
corners: packages sequencer layout
	@mkdir -p build/signoff; for bench in $(BENCHES); do for corner in $(CORNERS); do echo "$$bench $$corner"; done; done \
	    | $(call in_parallel,$(MAIN),corners)

# the shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_low_rc ff_hot_low_vdd ss_hot_low_rc ff_cold_high_rc
crossings: packages sequencer layout
	@mkdir -p build/signoff; for corner in $(CROSSINGS); do for bench in rf wake pd; do echo "$$bench $$corner"; done; done \
	    | $(call in_parallel,crossings/nemwakelna.toml,crossings)

# -20 dBm at the trimmed code: the largest voltage across each off switch
large-signal: packages sequencer layout
	@for corner in tt ff_hot; do \
	    signoff sim $(MAIN) swing --corner $$corner --samples 0 --out build/signoff/swing_$$corner \
	        | grep "^swing $$corner:"; \
	done

clean:
	rm -rf build
