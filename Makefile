# sika-rail: build from source, test, sign off.
# Leaf cells are xschem schematics (xschem/*.sch); make netlists them into build/xschem/.
SHELL := /bin/bash
export TMPDIR ?= /tmp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# One xschem run a cell; 'set undo_type memory' lets parallel runs start together,
# and ~/.xschem must exist where HOME is empty (CI).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

-include mk/*.mk
