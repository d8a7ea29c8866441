# Drawn blocks: layout/CELL.tcl (Magic, the kit's device generators) writes build/layout/CELL.gds;
# doc/CELL_layout.png is drawn from it. Included by the top Makefile; run from the project root.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=doc/%_layout.png)

# A script that stops half-way writes no GDS, so an old one is removed first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

doc/%_layout.png: build/layout/%.gds flow/layout_png.py
	$(or $(PYTHON_EXE),python3) flow/layout_png.py $< $@
