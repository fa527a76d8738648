SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nemwakelna.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PACKAGES := build/packages.stamp
DRAWN := lna_core trim_bank lna_bias peak_det test_mux

.PHONY: all packages sequencer flow layout macro snapshots test unit signoff corners crossings large-signal mismatch mute-floor im3-levels im3-lin-corners im3-spacing lin-scan coil-range model meter-noise g3 datasheet clean
CORNERS := tt ss_cold ss_hot ff_hot
BENCHES := rf wake pd iip3 iip3_lin stability

all: packages sequencer flow layout macro
	signoff sim $(MAIN) wake --corner tt --samples 0 | tee build/main.log
	signoff sim $(MAIN) rf --corner tt --samples 0 | tee -a build/main.log
	@echo; echo "| Bench | Figure | tt (the drawn macro extracted) |"; echo "|---|---|---|"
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

# the stock OpenROAD flow on the sequencer, and its routed netlist as kit cells for the pd bench
FLOW_DIR := build/flow
FLOW_NETLIST := $(FLOW_DIR)/results/sky130hd/wake_seq/base/6_final_cells.v
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: build/wake_seq_cells.spice

$(FLOW_NETLIST): rtl/wake_seq.sv flow/run.sh flow/config.mk flow/wake_seq.sdc flow/post_cts.tcl flow/final.tcl
	rm -rf $(FLOW_DIR)
	mkdir -p build
	flow/run.sh $(FLOW_DIR) > build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }

build/wake_seq_cells.spice: $(FLOW_NETLIST) flow/cell_netlist.py flow/sequencer_cells.toml
	$(PYTHON) flow/cell_netlist.py $< $(KIT_SPICE) flow/sequencer_cells.toml $@

layout: $(DRAWN:%=build/gds/%.gds)

# the analog top and the macro with the routed sequencer, from one script, and the macro's abstract
FLOW_GDS := $(FLOW_DIR)/results/sky130hd/wake_seq/base/6_final.gds
macro: build/gds/nemwakelna.gds build/lef/nemwakelna.lef

build/gds/nemwakelna.gds: layout/nemwakelna.py layout/kit.py $(DRAWN:%=build/gds/%.gds) $(FLOW_NETLIST)
	$(KLAYOUT_PYTHON) layout/nemwakelna.py build/gds $(FLOW_GDS)

build/gds/nemwakelna_analog.gds: build/gds/nemwakelna.gds

build/lef/nemwakelna.lef: build/gds/nemwakelna.gds layout/abstract.py layout/kit.py
	mkdir -p build/lef
	$(KLAYOUT_PYTHON) layout/abstract.py $< $@

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the committed pictures of the layouts
snapshots: layout macro
	for cell in $(DRAWN) nemwakelna; do $(KLAYOUT_PYTHON) layout/snapshot.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

unit: packages sequencer
	$(PYTHON) -m pytest -q tests

# every configuration at once, each into a log of its own, printed in turn: the main one keeps
# the cores busy for most of the run, and the others would otherwise wait for it
signoff: packages sequencer flow layout macro
	@mkdir -p build/signoff; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/signoff/$$name.run.log 2>&1; echo $$? > build/signoff/$$name.run.rc; } & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/signoff/$$name.run.log; \
	    test "$$(cat build/signoff/$$name.run.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# runs "BENCH CORNER" pairs from stdin four at a time: $(call in_parallel,CONFIG,OUTPUT PREFIX)
in_parallel = xargs -P 4 -L 1 sh -c 'signoff sim $(1) $$0 --corner $$1 --samples 0 --out build/signoff/$(2)_$$0_$$1 \
    > build/signoff/$(2)_$$0_$$1.log 2>&1; grep "^$$0 $$1:" build/signoff/$(2)_$$0_$$1.log \
    || { echo "$$0 $$1: no figures, see build/signoff/$(2)_$$0_$$1.log"; exit 255; }'

# every bench at every corner, beyond the corners that the rows judge
corners: packages sequencer flow layout macro
	@mkdir -p build/signoff; for bench in $(BENCHES); do for corner in $(CORNERS); do echo "$$bench $$corner"; done; done \
	    | $(call in_parallel,$(MAIN),corners)

# the shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_low_rc ff_hot_low_vdd ss_hot_low_rc ff_cold_high_rc
crossings: packages sequencer flow layout macro
	@mkdir -p build/signoff; for corner in $(CROSSINGS); do for bench in rf wake pd; do echo "$$bench $$corner"; done; done \
	    | $(call in_parallel,crossings/nemwakelna.toml,crossings)

# -20 dBm at the trimmed code: the largest voltage across each off switch
large-signal: packages sequencer flow layout macro
	@for corner in $(CORNERS); do \
	    signoff sim $(MAIN) swing --corner $$corner --samples 0 --out build/signoff/swing_$$corner \
	        | grep "^swing $$corner:"; \
	done

# gain, noise figure, peak and trimmed code over mismatch samples at three corners, each at its trimmed code
MISMATCH_CORNERS := tt ss_hot ff_hot
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 4
mismatch: packages sequencer flow layout macro
	@mkdir -p build/signoff; for corner in $(MISMATCH_CORNERS); do \
	    signoff sim $(MAIN) rf --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/signoff/mismatch_rf_$$corner \
	        > build/signoff/mismatch_rf_$$corner.log 2>&1 || { echo "rf $$corner: see build/signoff/mismatch_rf_$$corner.log"; exit 1; }; \
	done
	$(PYTHON) tools/mismatch_table.py $(MISMATCH_CORNERS:%=build/signoff/mismatch_rf_%) | tee build/signoff/mismatch_table.md

# the mute's depth, and the IM3 that the off steering cascodes add at -32 dBm a tone
mute-floor: packages sequencer flow layout macro
	@mkdir -p build/signoff
	signoff sim $(MAIN) mute --corner tt --samples 0 --out build/signoff/mute_floor | grep "^mute tt:"

# IM3 of the linearity mode at both levels and every lin_trim code, each corner, for the datasheet's code table
# the linearity mode's higher level (-26 dBm a tone) at the corners beyond tt, which the
# iip3_lin bench of CI leaves out, since only tt's row judges it
im3-lin-corners: packages sequencer flow layout macro
	@mkdir -p build/signoff; for corner in $(filter-out tt,$(CORNERS)); do echo "iip3_lin_both $$corner"; done \
	    | $(call in_parallel,$(MAIN),both)

lin-scan: packages sequencer flow layout macro
	@mkdir -p build/signoff; for corner in $(CORNERS); do echo "lin_scan $$corner"; done \
	    | $(call in_parallel,$(MAIN),scan)

# rf and the linearity mode's two tones at tt at both ends of the source coil's coupling range
COUPLINGS := 0.5 0.7
coil-range: packages sequencer flow layout macro
	@mkdir -p build/signoff; for coupling in $(COUPLINGS); do for bench in rf iip3_lin; do echo "$$bench $$coupling"; done; done \
	    | xargs -P 4 -L 1 sh -c 'signoff sim $(MAIN) $$0 --corner tt --samples 0 --at ls_k=$$1 --out build/signoff/coil_$$0_$$1 \
	        > build/signoff/coil_$$0_$$1.log 2>&1; grep "^$$0 tt ls_k=$$1:" build/signoff/coil_$$0_$$1.log \
	        || { echo "$$0 ls_k=$$1: no figures, see build/signoff/coil_$$0_$$1.log"; exit 255; }'

# the model bench at every corner, its per-code table in each run's command.log
model: packages flow layout macro
	@mkdir -p build/signoff; for corner in $(CORNERS); do echo "model $$corner"; done \
	    | $(call in_parallel,$(MAIN),model)

# the trim program on the model against meter noise, 50 seeded runs a count of readings at each corner
METER_NOISE_JOBS ?= 2
meter-noise: packages flow layout macro
	@mkdir -p build/signoff; for corner in $(CORNERS); do echo $$corner; done \
	    | xargs -P $(METER_NOISE_JOBS) -L 1 sh -c 'signoff sim sweeps/meter_noise.toml meter_noise --corner $$0 --samples 0 \
	        --out build/signoff/meter_noise_$$0 > build/signoff/meter_noise_$$0.log 2>&1; \
	        grep "^meter_noise $$0:" build/signoff/meter_noise_$$0.log \
	        || { echo "meter_noise $$0: no figures, see build/signoff/meter_noise_$$0.log"; exit 255; }'

# the auxiliary pair's bias law: g3 of the input pair's finger and the candidates at each corner
g3: packages
	@mkdir -p build/signoff; for corner in $(CORNERS); do \
	    signoff sim sweeps/g3.toml g3 --corner $$corner --samples 0 --out build/signoff/g3_$$corner | grep "^g3 $$corner:" \
	        || { echo "g3 $$corner: no figures, see build/signoff/g3_$$corner"; exit 1; }; \
	done

# DATASHEET
# the rows and curves of doc/datasheet.md from runs of its own, outside CI
DATASHEET_JOBS ?= 4
PLOT_PACKAGES := build/plot_packages.stamp
DATASHEET_RUNS := $(foreach bench,rf rf_lin wake wake_lin pd stability gm bank model model_lin iip3 iip3_lin bias bias_startup coil,$(foreach corner,$(CORNERS),$(bench)_$(corner))) seq_tt flow_tt

# matplotlib is imported by tools/plots.py alone, so CI's packages leave it out
$(PLOT_PACKAGES): $(PACKAGES)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location matplotlib
	touch $@

# the run record names the commit and any uncommitted change that the runs saw
datasheet: packages sequencer flow layout macro $(PLOT_PACKAGES)
	@mkdir -p build/signoff; git diff HEAD | md5sum > build/signoff/datasheet_tree.md5
	@for run in $(DATASHEET_RUNS); do corner=tt; for each in $(CORNERS); do case $$run in *_$$each) corner=$$each;; esac; done; \
	    bench=$${run%_$$corner}; \
	    echo "$$(case $$bench in gm) echo signoff/lna_core.toml;; bank) echo signoff/trim_bank.toml;; *) echo $(MAIN);; esac) $$bench $$corner"; \
	done | xargs -P $(DATASHEET_JOBS) -L 1 sh -c 'signoff sim $$0 $$1 --corner $$2 --samples 0 --out build/signoff/datasheet_$$1_$$2 \
	    > build/signoff/datasheet_$$1_$$2.log 2>&1; grep "^$$1 $$2:" build/signoff/datasheet_$$1_$$2.log \
	    || { echo "$$1 $$2: no figures, see build/signoff/datasheet_$$1_$$2.log"; exit 255; }'
	signoff sim $(MAIN) rf --corner tt --samples 10 -j $(DATASHEET_JOBS) --out build/signoff/datasheet_rf_mismatch \
	    > build/signoff/datasheet_rf_mismatch.log 2>&1 || { echo "rf mismatch: see build/signoff/datasheet_rf_mismatch.log"; exit 1; }
	@changed=$$(git diff --name-only HEAD | tr '\n' ' ' | sed 's/ *$$//'); \
	    moved=$$(git diff HEAD | md5sum | cmp -s - build/signoff/datasheet_tree.md5 || echo ", which changed while the runs went on"); \
	    echo "\`make datasheet\` on commit $$(git rev-parse --short HEAD) of $$(date -u +%F)$${changed:+, with uncommitted changes in $$changed$$moved}" \
	    > build/signoff/datasheet_run.txt
	$(PYTHON) tools/datasheet_table.py --config $(MAIN) --config signoff/lna_core.toml --config signoff/trim_bank.toml \
	    --pending signoff/pending --record build/signoff/datasheet_run.txt --doc doc/datasheet.md \
	    $(DATASHEET_RUNS:%=build/signoff/datasheet_%) build/signoff/datasheet_rf_mismatch
	$(PYTHON) tools/plots.py build/signoff/datasheet doc

# the datasheet's fundamental and IM3 against input level at tt, in the modes of IM3_MODES
IM3_MODES ?= normal lin
im3-levels: packages sequencer flow layout macro $(PLOT_PACKAGES)
	@mkdir -p build/signoff; for mode in $(IM3_MODES); do \
	    echo "im3_levels$$(test $$mode = lin && echo _lin) tt"; done | $(call in_parallel,$(MAIN),levels)
	$(PYTHON) tools/plots.py build/signoff/levels doc --im3-levels $(IM3_MODES)

# IM3 at tone spacings of 2 to 20 MHz at tt, each mode of IM3_MODES at its two levels
im3-spacing: packages sequencer flow layout macro $(PLOT_PACKAGES)
	@mkdir -p build/signoff; for mode in $(IM3_MODES); do \
	    echo "im3_spacing$$(test $$mode = lin && echo _lin) tt"; done | $(call in_parallel,$(MAIN),spacing)
	$(PYTHON) tools/im3_spacing.py build/signoff/spacing $(IM3_MODES) | tee build/signoff/spacing_table.md
	$(PYTHON) tools/plots.py build/signoff/spacing doc --im3-spacing $(IM3_MODES)

clean:
	rm -rf build
