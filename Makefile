# ------------------------------------------------------------------------------
# Makefile  demand-boost build, benches and sign-off
# ------------------------------------------------------------------------------
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT
export TMPDIR := /tmp

CORNER ?= tt
VDD    ?=
TEMP   ?=

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS  := build/layout/pump_core.gds
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC     := build/logic/sequencer.spice
CONFIGS   := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic sim test unit signoff pending layout drc lvs pex plot fit bursts datasheet flow clean

all: logic

# ---- sequencer: RTL to kit cells ----
logic: $(LOGIC)

build/logic/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	yosys -q -c scripts/synth_sequencer.tcl

$(LOGIC): build/logic/sequencer.json scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl $< $(KIT_CELLS) $@

# ---- whole macro at one corner ----
sim: $(LOGIC) $(CORE_GDS)
	tclsh scripts/sim.tcl $(CORNER) "$(VDD)" "$(TEMP)"

# ---- tests and sign-off ----
unit:
	tclsh tests/all.tcl

test: $(LOGIC) $(CORE_GDS)
	tclsh scripts/test.tcl $(SIGNOFF_CONFIGS)

pending:
	@cat signoff/pending

# ---- pump core layout: drawn by Magic, checked and extracted by signoff ----
layout: $(CORE_GDS)

$(CORE_GDS): layout/pump_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl </dev/null

drc: $(CORE_GDS)
	signoff run signoff/pump_core.toml --only drc

lvs: $(CORE_GDS)
	signoff run signoff/pump_core.toml --only lvs

pex: $(CORE_GDS)
	signoff extract signoff/pump_core.toml pump_core

plot: doc/pump_core.png

doc/pump_core.png: $(CORE_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) pump_core $@ 900

# ---- real-number model: fit from block runs, then long burst records ----
# CORNER is tt, ss or ff (the locked corners) or a corner's own name
FIT_CORNER = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

fit: $(CORE_GDS)
	signoff sim -j 1 signoff/demand_boost.toml model --corner $(FIT_CORNER) --out build/fit/$(FIT_CORNER)

bursts: $(CORE_GDS)
	tclsh scripts/bursts.tcl build/bursts

# ---- sequencer: stock OpenROAD flow on sky130hd ----
flow:
	tclsh flow/flow.tcl

# ---- parts not built yet: each is listed in signoff/pending ----
datasheet:
	@echo "make $@: not built yet; listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
