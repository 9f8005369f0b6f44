# OTTRA build

LEAVES := tx_mux2 tx_sst decap rx_term rx_vref rx_clkrx rx_dly_stage rx_ckbuf rx_eq rx_slicer rx_div2 rx_dmx2
BUILD := build
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ottra.toml
JOBS ?= $(shell nproc)

NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists channel setup test lane lane-cost signoff clean

all: netlists channel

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

test: all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . | sed 's/^/    /'
	signoff run $(CONFIG) -j $(JOBS)

lane: all
	signoff sim $(CONFIG) lane --corner typical --out $(BUILD)/lane-typical

lane-cost: all
	signoff sim $(CONFIG) lane_cost --corner typical --out $(BUILD)/lane-cost

clean:
	rm -rf $(BUILD)
