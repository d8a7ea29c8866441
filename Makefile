# sika-rail: build from source, test, sign off.
# Leaf cells are xschem schematics (xschem/*.sch); make netlists them into build/xschem/.
SHELL := /bin/bash
export TMPDIR ?= /tmp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists deps test sim check
all: netlists logic layout

# Python packages the measurement code and its tests import.
deps:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# Measurement code, its tests (pytest.ini sets the path).
test:
	python3 -m pytest -q

# The main job: the whole buffer through the tester procedure at typical (offset before and
# after), and its wake-up from EN low.
sim: netlists logic layout
	signoff sim signoff/sika_rail.toml tester --corner tt
	signoff sim signoff/sika_rail.toml wakeup --corner tt --at vin=vdd/2

# What CI runs: build from source, the tests, signoff run whole on each configuration in
# signoff/ (the limits and corners files are included by them, not configurations), and the
# list of what is still open. Only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
check: deps
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory test
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

netlists: $(NETLISTS)

# One xschem run a cell; 'set undo_type memory' lets parallel runs start together,
# and ~/.xschem must exist where HOME is empty (CI).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

-include mk/*.mk

# README and datasheet plots from the last signoff run (needs matplotlib, in requirements.txt),
# and the tester's timing diagram from the tester bench's own waveforms.
.PHONY: plots
plots:
	python3 doc/plots.py
	python3 doc/timing.py
