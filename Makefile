SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

GUARD := $(abspath build/sim/osdi_guard.so)

.PHONY: all seq guard function test tcltest signoff clean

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

# whole circuit at one corner, printing each decision and RST_N
function: seq guard
	LD_PRELOAD=$(GUARD) signoff sim signoff/resaz.toml function --corner $(CORNER) -j 1 --out build/signoff/function
	@cat build/signoff/function/spec/function/$(CORNER)/post.log

tcltest:
	tclsh tests/all.tcl

signoff: seq guard
	@set -e; for config in $(CONFIGS); do LD_PRELOAD=$(GUARD) signoff run $$config; done

test: tcltest signoff

clean:
	rm -rf build
