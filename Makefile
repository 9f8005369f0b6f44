# OTTRA build

LEAVES := tx_mux2 tx_sst decap rx_decap rx_term rx_vref rx_bias rx_clkrx rx_dly_stage rx_ckbuf rx_eq rx_slicer rx_div2 rx_dmx2
BUILD := build
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ottra.toml
JOBS ?= $(shell nproc)

NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists channel setup test lane lane-cost eq-codes demux-sweep logic-bench logic-model-test signoff clean layout extracted layout-png

all: netlists channel extracted

netlists: $(NETLISTS)

# Netlist a leaf, with its top subcircuit made real for the SPICE levels above it
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/netlist/$* $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist/$*) $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(BUILD)/netlist/$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

channel: $(BUILD)/channel/channel.spice

$(BUILD)/channel/channel.spice: ottra/channel.py | .venv
	@mkdir -p $(dir $@)
	$(PYTHON) -m ottra.channel --spice $@

setup: .venv

.venv: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -r requirements.txt
	touch .venv

test: all logic-bench logic-model-test
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . | sed 's/^/    /'
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/rx_eq.toml -j $(JOBS)

lane: all logic-bench
	signoff sim $(CONFIG) lane --corner typical --out $(BUILD)/lane-typical

# Benches outside CI, whose results the README records
TARGETS := bench/targets.toml

lane-cost: all
	signoff sim $(TARGETS) lane_cost --corner typical --out $(BUILD)/lane-cost

eq-codes: netlists
	for corner in typical slow fast; do \
	    echo "eq-codes: $$corner"; \
	    signoff sim $(TARGETS) eq_codes --corner $$corner --out $(BUILD)/eq-codes-$$corner || exit 1; \
	done

demux-sweep: netlists
	for corner in typical slow fast; do \
	    echo "demux-sweep: $$corner"; \
	    signoff sim $(TARGETS) demux_sweep --corner $$corner --out $(BUILD)/demux-sweep-$$corner || exit 1; \
	done

# Logic bench in Verilator; the reset test is left out, because it runs in Icarus
LOGIC_SOURCES := rtl/ottra_pkg.sv $(filter-out rtl/ottra_pkg.sv,$(wildcard rtl/*.sv))
LOGIC_BENCH := rtl/bench/ottra_lane_model.sv rtl/bench/ottra_bench.sv
LOGIC_FLAGS := --binary --timing -j 2 --timescale 1fs/1fs -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-INITIALDLY -Wno-ZERODLY

# Benches run in parallel and each asks for the binary, so one build at a time is taken under a
# lock, and the binary is renamed into place so that a running copy is never overwritten.
logic-bench:
	@mkdir -p $(BUILD)/logic
	flock $(BUILD)/logic/build.lock $(MAKE) --no-print-directory $(BUILD)/logic/Vottra_bench

$(BUILD)/logic/Vottra_bench: $(LOGIC_SOURCES) $(LOGIC_BENCH) rtl/bench/ottra_bench_cases.svh
	verilator $(LOGIC_FLAGS) --top-module ottra_bench -Irtl/bench -Mdir $(BUILD)/logic/obj -o Vottra_bench \
	    $(LOGIC_SOURCES) $(LOGIC_BENCH)
	cp $(BUILD)/logic/obj/Vottra_bench $@.new
	mv $@.new $@

logic-model-test: $(BUILD)/logic/Vlane_model_test
	tclsh rtl/bench/logic_model_test.tcl

$(BUILD)/logic/Vlane_model_test: rtl/bench/ottra_lane_model.sv rtl/bench/ottra_lane_model_test.sv
	@mkdir -p $(BUILD)/logic
	verilator $(LOGIC_FLAGS) --top-module ottra_lane_model_test -Mdir $(BUILD)/logic/model-obj -o Vlane_model_test $^
	cp $(BUILD)/logic/model-obj/Vlane_model_test $@

# Logic lint, cell count in the kit's standard cells, and reset test
.PHONY: rtl-lint rtl-cells rtl-reset

rtl-lint:
	verilator --lint-only -Wall --top-module ottra_tx $(LOGIC_SOURCES)
	verilator --lint-only -Wall --top-module ottra_rx $(LOGIC_SOURCES)

rtl-cells:
	OTTRA_BUILD=$(BUILD)/rtl TMPDIR=/tmp yosys -q -c rtl/cells.tcl

rtl-reset:
	tclsh rtl/bench/reset_test.tcl

# Training trace of the logic bench at the three corners
.PHONY: training-trace

training-trace: logic-bench | .venv
	$(PYTHON) -m ottra.training_trace --folder $(BUILD)/training-trace --out doc/plots/training_trace.png

# Statistical model: bench model at typical, nominal tables, and its plots at slow
.PHONY: model model-tables model-plots

model: all logic-bench
	signoff sim $(CONFIG) model --corner typical --out $(BUILD)/model-typical

model-tables: | .venv
	for corner in typical slow fast; do \
	    $(PYTHON) -m ottra.model.tables --nominal $$corner $(BUILD)/model-tables/$$corner || exit 1; \
	done

model-plots: | .venv
	$(PYTHON) -m ottra.model.plots --corner slow doc/plots

# Equaliser layout; Magic leaves EXTBlock off its rppd, so it is added to the GDS afterwards
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/rx_eq.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_eq.tcl < /dev/null
	@test -s $(BUILD)/layout/rx_eq.gds || { echo "layout: magic wrote no GDS"; exit 1; }
	@test -x "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(BUILD)/layout/rx_eq.gds

# Extracted equaliser, its floating resistor bodies reduced
extracted: layout $(BUILD)/netlist/rx_eq.spice
	signoff extract layout/rx_eq_magic.toml rx_eq
	tclsh layout/floating_bodies.tcl $(BUILD)/extracted/rx_eq.spice $(BUILD)/layout/rx_eq.spice

# Picture of the equaliser layout for the documents
layout-png: layout
	klayout -zz -r layout/rx_eq_png.py -rd gds=$(BUILD)/layout/rx_eq.gds -rd png=doc/plots/rx_eq_layout.png

clean:
	rm -rf $(BUILD)
