SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

GUARD := $(abspath build/sim/osdi_guard.so)
PYTHON_EXE ?= python3
SAMPLER_GDS := build/gds/sampler.gds

.PHONY: all seq guard layout plots rules function test tcltest signoff crossings clean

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

$(SAMPLER_GDS): layout/sampler.py cells/sampler.spice
	$(PYTHON_EXE) layout/sampler.py cells/sampler.spice $@

layout: $(SAMPLER_GDS)

doc/sampler_layout.png: layout/png.py $(SAMPLER_GDS)
	$(PYTHON_EXE) layout/png.py $(SAMPLER_GDS) $@

plots: doc/sampler_layout.png

# LU.b and the wide-metal spacing rules, measured by the project's own script
rules: $(SAMPLER_GDS)
	$(PYTHON_EXE) layout/rules.py $(SAMPLER_GDS)

# whole circuit at one corner, printing each decision and RST_N
function: seq guard layout
	LD_PRELOAD=$(GUARD) signoff sim signoff/resaz.toml function --corner $(CORNER) -j 1 --out build/signoff/function
	@cat build/signoff/function/spec/function/$(CORNER)/post.log

# each block's shortest bench at the corners where the specification's ranges cross;
# slow and cold at 2.97 V is the locked slow corner, which CI runs
CROSSINGS := cold_high,hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := clkgen settle ratio frontend pm noise latch por porsense xdown lvlup fall

crossings: seq guard layout
	mkdir -p runs
	{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!runs' || echo ', with uncommitted changes')"; \
	  echo "command signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0"; \
	  echo; \
	  LD_PRELOAD=$(GUARD) signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings 2>&1; echo "exit status $$?"; } > runs/crossings.txt
	@cat runs/crossings.txt

tcltest: guard layout
	tclsh tests/all.tcl

signoff: seq guard layout
	@set -e; for config in $(CONFIGS); do LD_PRELOAD=$(GUARD) signoff run $$config; done

test: tcltest rules signoff

clean:
	rm -rf build
