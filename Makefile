PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nemwakelna.toml

.PHONY: all sequencer test unit signoff corners clean

all: sequencer
	signoff sim $(MAIN) wake --corner tt --samples 0
	signoff sim $(MAIN) rf --corner tt --samples 0
	@cat build/signoff/nemwakelna.sim.wake/spec/table.md build/signoff/nemwakelna.sim.rf/spec/table.md

sequencer: build/wake_seq.vvp

build/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -Wall -s wake_seq -o $@ $<

unit: sequencer
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
