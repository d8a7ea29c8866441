# Drawn blocks: layout/CELL.tcl (Magic, the kit's device generators) writes build/layout/CELL.gds;
# doc/CELL_layout.png is drawn from it. Included by the top Makefile; run from the project root.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/layout/%.antenna.ok) \
  $(LAYOUT_CELLS:%=doc/%_layout.png)

# A script that stops half-way writes no GDS, so an old one is removed first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Antenna check, Magic with the kit's rules, which signoff's drc does not run: one batch run a block
# in its own folder (extraction writes .ext files there), log in build/layout/CELL.antenna.log.
# The stamp is written only when the log holds a device count above zero, no violation and a
# feedback count of zero, so a failed or unreadable run fails again on the next make.
build/layout/%.antenna.ok: build/layout/%.gds flow/antenna.tcl
	@rm -f $@ && rm -rf build/layout/$*.antenna && mkdir -p build/layout/$*.antenna
	(cd build/layout/$*.antenna && CELL=$* GDS=../$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../flow/antenna.tcl </dev/null >../$*.antenna.log 2>&1) \
	  || { tail -20 build/layout/$*.antenna.log; echo "magic failed on the antenna check of $*"; exit 1; }
	@log=build/layout/$*.antenna.log; \
	  devices=$$(sed -n 's/^antenna: \([0-9][0-9]*\) device records extracted$$/\1/p' $$log); \
	  count=$$(sed -n 's/^antenna: \([0-9][0-9]*\) error areas$$/\1/p' $$log); \
	  if [ -z "$$devices" ] || [ -z "$$count" ] || ! grep -q '^antennacheck finished' $$log; then \
	    tail -20 $$log; echo "$$log: no antenna report"; exit 1; fi; \
	  if [ "$$devices" -eq 0 ]; then echo "$$log: no devices extracted"; exit 1; fi; \
	  if [ "$$count" -ne 0 ] || grep -q 'Antenna violation' $$log; then \
	    grep -A3 'Antenna violation' $$log; \
	    echo "$$log: $$(grep -c 'Antenna violation' $$log) antenna violations in $* ($$count error areas)"; exit 1; fi; \
	  echo "$*: no antenna violation ($$devices device records)"; touch $@

doc/%_layout.png: build/layout/%.gds flow/layout_png.py
	$(or $(PYTHON_EXE),python3) flow/layout_png.py $< $@
