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
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_GDS  := build/layout/pump_core.gds
BLOCKS    := pump_core level_shifter clock_driver comparator divider
LAYOUTS   := $(BLOCKS:%=build/layout/%.gds)
PLOTS     := $(BLOCKS:%=doc/%.png)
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
sim: $(LOGIC) $(LAYOUTS)
	tclsh scripts/sim.tcl $(CORNER) "$(VDD)" "$(TEMP)"

# ---- tests and sign-off ----
unit:
	tclsh tests/all.tcl

test: $(LOGIC) $(LAYOUTS)
	tclsh scripts/test.tcl $(SIGNOFF_CONFIGS)

pending:
	@cat signoff/pending

# ---- layouts: drawn by Magic, checked and extracted by signoff ----
# Each recipe removes its GDS first, so a script that stops on an error
# leaves no stale GDS behind.
layout: $(LAYOUTS)

$(CORE_GDS): layout/pump_core.tcl layout/paint.tcl
	rm -f $@
	$(MAGIC) layout/pump_core.tcl </dev/null
	test -f $@

# pump_core.tcl empties build/layout, so the other blocks are drawn after it
build/layout/level_shifter.gds: layout/level_shifter.tcl layout/paint.tcl $(CORE_GDS)
	rm -f $@
	$(MAGIC) layout/level_shifter.tcl </dev/null
	test -f $@

build/layout/clock_driver.gds: layout/clock_driver.tcl layout/paint.tcl build/layout/level_shifter.gds
	rm -f $@
	$(MAGIC) layout/clock_driver.tcl </dev/null
	test -f $@

build/layout/comparator.gds: layout/comparator.tcl layout/paint.tcl build/layout/level_shifter.gds
	rm -f $@
	$(MAGIC) layout/comparator.tcl </dev/null
	test -f $@

build/layout/divider.gds: layout/divider.tcl layout/paint.tcl build/layout/level_shifter.gds
	rm -f $@
	$(MAGIC) layout/divider.tcl </dev/null
	test -f $@

# each drawn block's own configuration checks and extracts it
DRAWN_CONFIGS := signoff/pump_core.toml signoff/comparator.toml signoff/divider.toml

drc: $(LAYOUTS)
	for config in $(DRAWN_CONFIGS); do signoff run $$config --only drc || exit 1; done

lvs: $(LAYOUTS)
	for config in $(DRAWN_CONFIGS); do signoff run $$config --only lvs || exit 1; done

pex: $(LAYOUTS)
	signoff extract signoff/pump_core.toml pump_core clock_driver level_shifter
	signoff extract signoff/comparator.toml comparator
	signoff extract signoff/divider.toml divider

plot: $(PLOTS)

$(PLOTS): doc/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $* $@ 900

# ---- real-number model: fit from block runs, then long burst records ----
# CORNER is tt, ss or ff (the locked corners) or a corner's own name
FIT_CORNER = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

fit: $(LAYOUTS)
	signoff sim -j 1 signoff/demand_boost.toml model --corner $(FIT_CORNER) --out build/fit/$(FIT_CORNER)

bursts: $(LAYOUTS)
	tclsh scripts/bursts.tcl build/bursts

# ---- sequencer: stock OpenROAD flow on sky130hd ----
flow:
	tclsh flow/flow.tcl

# ---- datasheet: the last sign-off run beside the design runs ----
# The sign-off reports are those of the last signoff run (make test runs it);
# with none, they are made here, and the datasheet refuses reports run on
# other sources. The bursts and everything under build/datasheet are run anew.
SHEET         := build/datasheet
SHEET_CORNERS := tt ss_cold ff_hot
SHEET_FITS    := $(foreach corner,$(SHEET_CORNERS),$(SHEET)/fit/$(corner)/spec/values.csv)
SHEET_LABEL    = make datasheet at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc' || echo ' with uncommitted changes'), $(shell date -u +%Y-%m-%d)
SIGNOFF_LAST  := $(SIGNOFF_CONFIGS:signoff/%.toml=build/signoff/%/report.json)

build/signoff/%/report.json: | $(LOGIC) $(LAYOUTS)
	signoff run signoff/$*.toml

$(SHEET)/fit/%/spec/values.csv: | $(LAYOUTS)
	signoff sim -j 1 signoff/demand_boost.toml model --corner $* --out $(SHEET)/fit/$*

# every block as its schematic, at the sign-off corners
$(SHEET)/schematic/spec/values.csv: | $(LOGIC)
	signoff sim -j 3 signoff/demand_boost.toml top idle --schematic --out $(SHEET)/schematic

# regulated output against sink current and against VDD at tt
# The heavier sinks wake up late, so those runs are 20 us long
# (design notes 11.1 on why the sweep skips 40u).
$(SHEET)/curves/done: | $(LOGIC) $(LAYOUTS)
	signoff sim -j 4 benches/design/design.toml regulation --corner tt --at iload=1u,5u,10u,20u,30u,50u --at tstop=20u --out $(SHEET)/curves/load_sweep
	signoff sim -j 4 benches/design/design.toml regulation --corner tt --at vdd=3.0,3.15,3.3,3.45,3.6 --out $(SHEET)/curves/vdd_sweep
	touch $@

# gnuplot's pngcairo terminal crashes where HOME is empty, so the plots get
# /tmp as HOME there.
# make -j 3 below may run a fit, the schematic runs and a sweep at once:
# 1 + 3 + 4 ngspice threads, the machine's 8 cores.
datasheet: $(SIGNOFF_LAST) $(PLOTS)
	rm -rf $(SHEET) build/bursts
	tclsh scripts/bursts.tcl build/bursts
	$(MAKE) -j 3 $(SHEET_FITS) $(SHEET)/schematic/spec/values.csv $(SHEET)/curves/done
	HOME=$${HOME:-/tmp} tclsh scripts/plots.tcl doc --label "$(SHEET_LABEL)" \
	    --top-runs build/signoff/demand_boost/spec/top --curves $(SHEET)/curves \
	    --model-wave $(SHEET)/fit/tt/spec/model/tt/model_top.dat \
	    --transistor-wave build/signoff/demand_boost/spec/top/tt/top.dat
	tclsh scripts/datasheet.tcl scripts/datasheet.rst.in doc/datasheet.rst "$(SHEET_LABEL)"

clean:
	rm -rf build
