SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

GUARD := $(abspath build/sim/osdi_guard.so)
PYTHON_EXE ?= python3
SAMPLER_GDS := build/gds/sampler.gds
DRAWN := sampler preamp latch clkgen por xdown lvlup
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all seq guard layout plots rules function test tcltest signoff crossings flow falsetrip table benchtime clean

all: function

# stock ngspice 45 can't recover from a failed Newton step on PSP103, so every simulation
# runs with this preloaded
$(GUARD): sim/osdi_guard.c
	mkdir -p $(dir $@)
	gcc -O2 -Wall -shared -fPIC -o $@ $< -ldl -lm

guard: $(GUARD)

# sequencer: Yosys netlist, then the kit-cell subcircuit that the benches simulate
build/seq/seq.json: rtl/seq.sv flow/synth.tcl
	mkdir -p build/seq
	SEQ_OUT=build/seq yosys -q -l build/seq/synth.log -c flow/synth.tcl

build/seq/seq.spice: build/seq/seq.json cells/seq.tcl
	tclsh cells/seq.tcl $< > $@

seq: build/seq/seq.spice
	@cmp -s $< cells/seq.spice || { echo "cells/seq.spice is not the netlist of rtl/seq.sv: copy $< over it"; exit 1; }

# sampler array: the layout reads its unit map from the generated netlist
cells/sampler.spice: cells/sampler.tcl
	tclsh $<

$(SAMPLER_GDS): layout/sampler.py layout/common.py cells/sampler.spice
	$(PYTHON_EXE) layout/sampler.py cells/sampler.spice $@

BLOCK_GDS := $(filter-out $(SAMPLER_GDS),$(GDS))

$(BLOCK_GDS): build/gds/%.gds: layout/%.py layout/common.py cells/%.spice
	$(PYTHON_EXE) layout/$*.py $@

# lvlup is drawn with the crossing's device helpers
build/gds/lvlup.gds: layout/xdown.py

layout: $(GDS)

LAYOUT_PNGS := $(DRAWN:%=doc/%_layout.png)

$(LAYOUT_PNGS): doc/%_layout.png: layout/png.py build/gds/%.gds
	$(PYTHON_EXE) layout/png.py build/gds/$*.gds $@

plots: $(LAYOUT_PNGS) doc/threshold_ramp.png doc/powerup.png doc/trip_noise.png doc/threshold_corners.png doc/level_change.png

# datasheet plots: phony, so every make plots runs the benches again and no plot is kept
# from an older run
PLOT_VALUES ?= build/signoff/resaz/spec/values.csv
PLOT_RUNS := build/plots/fall.tree build/plots/noise.tree build/plots/powerup.tree build/plots/step.tree
PLOT_PNGS := doc/threshold_ramp.png doc/powerup.png doc/trip_noise.png doc/threshold_corners.png doc/level_change.png
PLOT_SIM_fall := --corner tt --samples 0
PLOT_SIM_noise := --corner tt --at temp=125
PLOT_SIM_powerup := --corner tt --at tramp=10u
PLOT_SIM_step := --corner tt
PLOT_DATA_threshold_ramp := fall build/plots/fall
PLOT_DATA_powerup := powerup build/plots/powerup
PLOT_DATA_trip_noise := noise build/plots/noise
PLOT_DATA_level_change := level_change build/plots/step
PLOT_DATA_threshold_corners = corners $(PLOT_VALUES)

.PHONY: $(PLOT_RUNS) $(PLOT_PNGS)

# the tree is read before the run starts, so a later edit can't pass as the run's commit
$(PLOT_RUNS): build/plots/%.tree: guard layout
	mkdir -p build/plots
	rm -f $@
	tree="$$(tclsh doc/plots/data.tcl tree)" && \
	  LD_PRELOAD=$(GUARD) signoff sim signoff/resaz.toml $* $(PLOT_SIM_$*) -j 1 --out build/plots/$* && \
	  echo "$$tree" > $@

doc/threshold_ramp.png: build/plots/fall.tree
doc/powerup.png: build/plots/powerup.tree
doc/trip_noise.png: build/plots/noise.tree
doc/level_change.png: build/plots/step.tree

$(PLOT_PNGS): doc/%.png: doc/plots/data.tcl doc/plots/style.gp doc/plots/%.gp
	mkdir -p build/plots
	rm -f build/plots/$*.png
	tclsh doc/plots/data.tcl $(PLOT_DATA_$*) build/plots/$*
	gnuplot -e "base='build/plots/$*'" doc/plots/$*.gp
	mv build/plots/$*.png $@

# LU.b and the wide-metal spacing rules, measured by the project's own script
rules: $(GDS)
	@set -e; for gds in $(GDS); do $(PYTHON_EXE) layout/rules.py $$gds; done

# whole circuit at one corner, printing each decision and RST_N
function: seq guard layout
	LD_PRELOAD=$(GUARD) signoff sim signoff/resaz.toml function --corner $(CORNER) -j 1 --out build/signoff/function
	@cat build/signoff/function/spec/function/$(CORNER)/post.log

# each block's shortest bench at the corners where the specification's ranges cross;
# slow and cold at 2.97 V is the locked slow corner, which CI runs
CROSSINGS := cold_high,hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := clkgen settle ratio frontend injection pm noise latch por porsense xdown lvlup fall

# first line of a record in runs/; the records themselves don't count as changes
RECORD_COMMIT = echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!runs' || echo ', with uncommitted changes')"

crossings: seq guard layout
	mkdir -p runs
	{ $(RECORD_COMMIT); \
	  echo "command signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0"; \
	  echo; \
	  LD_PRELOAD=$(GUARD) signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings 2>&1; echo "exit status $$?"; } > runs/crossings.txt
	@cat runs/crossings.txt

# 200,000 compares of the real-number model 1 mV above its own falling threshold, noise on
falsetrip: seq guard layout
	mkdir -p runs
	{ $(RECORD_COMMIT); \
	  echo "command signoff sim signoff/resaz.toml falsetrip --corner $(CORNER)"; \
	  echo; \
	  LD_PRELOAD=$(GUARD) signoff sim signoff/resaz.toml falsetrip --corner $(CORNER) -j 1 \
	    --out build/falsetrip 2>&1; echo "exit status $$?"; \
	  echo; \
	  cat build/falsetrip/spec/falsetrip/$(CORNER)/command.log; } > runs/falsetrip.txt
	@cat runs/falsetrip.txt

# the sequencer through the kit's OpenROAD flow at the slow and fast corners
flow:
	rm -rf build/flow/seq
	tclsh flow/flow.tcl build/flow/seq

# results table from the last make signoff, worst of corners for each row; the README's
# table takes only the specification's rows (TABLE_ROWS=signoff/resaz.limits.toml)
TABLE_ROWS ?= signoff/resaz.toml
table:
	@tclsh tcl/table.tcl $(TABLE_ROWS) build/signoff/resaz/spec/values.csv \
	  signoff/sampler.toml build/signoff/sampler/spec/values.csv

# runs, clocks and seconds of each bench of the last make signoff, from its run folders
benchtime:
	@tclsh tcl/benchtime.tcl build/signoff/resaz

tcltest: guard layout
	tclsh tests/all.tcl

signoff: seq guard layout
	@set -e; for config in $(CONFIGS); do LD_PRELOAD=$(GUARD) signoff run $$config; done

test: tcltest rules signoff

clean:
	rm -rf build
