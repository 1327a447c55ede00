# ---------------------------------------------------------------------------
# Makefile: netlists, decoder, tests and sign-off of KISTRA
# ---------------------------------------------------------------------------

SHELL         := /bin/bash
BUILD         := build
NETLIST       := $(BUILD)/netlist
LEAVES        := kistra_bias kistra_ready kistra_ladder kistra_preamp kistra_hyst kistra_outbuf
SCHEMATICS    := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))
DECODER       := $(NETLIST)/kistra_decoder.spice
CORE          := kistra_preamp kistra_hyst kistra_outbuf
LAYOUT        := $(BUILD)/layout
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG        := signoff/kistra.toml
CORNER        ?= tt
SPEC          ?= $(BUILD)/signoff/kistra/spec
MODEL_RUNS    ?= $(SPEC)/model
TRANSFER_RUNS ?= $(SPEC)/transfer
IIN_RUNS      ?= $(SPEC)/iin
RECORDS       := $(BUILD)/records
FIGURES       := doc/figures
PYTHON        ?= python3

.PHONY: all netlist decoder layout flow sim logic test check signoff records figures dtmos headroom preamp latch crossings offset-300 clean

all: netlist decoder layout

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

netlist: $(SCHEMATICS) $(NETLIST)/kistra_core.spice

$(NETLIST)/%.spice: xschem/%.sch scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $< $(NETLIST)

# The drawn core is matched against its three leaves and the core's own SPICE.
$(NETLIST)/kistra_core.spice: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CORE))) spice/kistra_core.spice
	cat $^ > $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUT)/kistra_core.gds

$(LAYOUT)/%.mag: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	test -s $@

$(LAYOUT)/kistra_core.gds: layout/kistra_core.tcl layout/draw.tcl $(addprefix $(LAYOUT)/,$(addsuffix .mag,$(CORE)))
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > kistra_core.log 2>&1
	test -s $(LAYOUT)/kistra_core.mag && test -s $@

decoder: $(DECODER)

# abc hangs when TMPDIR is long, so synthesis runs with TMPDIR=/tmp.
$(BUILD)/decoder/kistra_decoder.json: rtl/kistra_decoder.sv synth/kistra_decoder.tcl
	mkdir -p $(BUILD)/decoder
	TMPDIR=/tmp yosys -q -l $(BUILD)/decoder/yosys.log -c synth/kistra_decoder.tcl

$(DECODER): $(BUILD)/decoder/kistra_decoder.json scripts/decoder_spice.tcl
	mkdir -p $(NETLIST)
	tclsh scripts/decoder_spice.tcl $< $@

# ---------------------------------------------------------------------------
# Decoder flow
# ---------------------------------------------------------------------------

flow:
	SIGNOFF_DIR=$(BUILD)/flow tclsh benches/flow.tcl

# ---------------------------------------------------------------------------
# Simulation and tests
# ---------------------------------------------------------------------------

sim: all
	set -o pipefail; mkdir -p $(BUILD); signoff sim $(CONFIG) transfer --corner $(CORNER) --samples 0 | tee $(BUILD)/sim.log
	tclsh scripts/sim_table.tcl $(BUILD)/signoff/kistra.sim.transfer/spec/transfer/$(CORNER)/run.log $(BUILD)/sim.log

logic:
	SIGNOFF_DIR=$(BUILD)/logic tclsh benches/logic.tcl

test:
	tclsh tests/all.tcl
	scripts/check_generated.sh

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

check: all test signoff

# ---------------------------------------------------------------------------
# Model records and datasheet curves
# ---------------------------------------------------------------------------

# The records run the model in Icarus for over a minute, so CI leaves them
# out, and the curves need matplotlib, which CI does not install.
records:
	tclsh scripts/model_records.tcl $(MODEL_RUNS) $(RECORDS)

figures: records
	$(PYTHON) scripts/plot_figures.py --transfer $(TRANSFER_RUNS) --iin $(IIN_RUNS) \
	    --model $(MODEL_RUNS) --records $(RECORDS) --output $(FIGURES)

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

dtmos:
	for corner in tt_room ss_cold ss_hot ff_hot; do \
	    signoff sim characterise/dtmos.toml dtmos --corner $$corner || exit 1; \
	    grep '^half' $(BUILD)/signoff/dtmos.sim.dtmos/spec/dtmos/$$corner/run.log; \
	done

headroom: netlist
	signoff sim characterise/hyst.toml hyst_headroom --corner ss_cold
	grep -E '^(state|copy_room_v|source_room_v)' $(BUILD)/signoff/hyst.sim.hyst_headroom/spec/hyst_headroom/ss_cold/run.log

preamp: netlist
	for corner in tt ss_cold ff_hot; do \
	    signoff sim characterise/preamp.toml preamp --corner $$corner || exit 1; \
	    grep -E '^(cm|gain)' $(BUILD)/signoff/preamp.sim.preamp/spec/preamp/$$corner/run.log; \
	done

latch:
	for corner in tt ss_cold ff_hot fs_hot_low; do \
	    signoff sim characterise/latch.toml latch --corner $$corner || exit 1; \
	done

# The crossings of the ranges run once outside CI; their figures are in the design notes.
crossings: all
	signoff run characterise/crossings.toml

# 300 samples take too long for CI, so this run stays a make target.
offset-300: all
	signoff sim $(CONFIG) offset --corner tt --samples 300 | grep -E '^(offset|row)'

clean:
	rm -rf $(BUILD) spec
